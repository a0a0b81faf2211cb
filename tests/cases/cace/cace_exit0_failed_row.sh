#!/bin/sh
# Stand-in for cace that exits 0 but writes a summary whose row failed

# Find the run path
run_path=""
while [ $# -gt 0 ]; do
    if [ "$1" = "--run-path" ]; then
        run_path="$2"
    fi
    shift
done

# Write one run with one failed row
run="$run_path/RUN_stand_in"
mkdir -p "$run"
cat > "$run/summary.md" <<'TABLE'
| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | :-: |
| Supply current, every code and corner | ngspice | idd | | | any | 44.775 uA | 100 uA | 100.100 uA | Fail ❌ |
TABLE
exit 0
