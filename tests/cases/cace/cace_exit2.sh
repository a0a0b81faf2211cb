#!/bin/sh
# Stand-in for cace that exits 2, the code of a failed specification
exit 2
