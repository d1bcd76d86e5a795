#!/usr/bin/env bash
# Installs what the benches and tests use: make and a venv with the packages
# that pyproject.toml names. ngspice 45 (with OSDI), signoff and the ASAP7 kit
# come with the machine and are checked, not installed, as is Icarus Verilog 13
# for the logic bench.
set -euo pipefail
cd "$(dirname "$0")/.."

if ! command -v make >/dev/null; then
  apt-get update -q && apt-get install -y -q make
fi
for tool in ngspice signoff iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || { echo "missing ASAP7 kit under PDK_ROOT" >&2; exit 1; }

python3 -m venv .venv
.venv/bin/python -m pip install -q --no-cache-dir --upgrade pip
.venv/bin/python -m pip install -q --no-cache-dir -e ".[test]"
