#!/bin/sh
# Stand-in for cace that exits 0 and runs nothing, as cace 2.13 does when it cannot read its datasheet
exit 0
