#!/usr/bin/env bash
# Runs a command bench that is not in the configuration at one corner, on the
# header and cell netlist that benches/characterise.py writes for that corner.
set -euo pipefail
cd "$(dirname "$0")/.."
bench=$1
corner=${2:-tt}
folder=build/outside/$bench/$corner
mkdir -p "$folder"
eval "$(python3 - "$corner" "$folder" <<'PY'
import shlex
import sys
sys.path.insert(0, "benches")
import characterise
for key, value in characterise.write_corner_files(sys.argv[1], sys.argv[2]).items():
    print(f"export {key}={shlex.quote(value)}")
PY
)"
python3 "benches/$bench.py" | tee "$folder/figures.log"
