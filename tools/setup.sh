#!/usr/bin/env bash
# Install what the benches, tests and sign-off use
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
packages="make patch"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# Python packages
echo "setup: python packages"
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# Tools of the machine kind; none of them comes from a registry
for tool in ngspice signoff iverilog vvp verilator yosys magic netgen klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2/libs.tech/ngspice" ] || {
  echo "setup: PDK_ROOT has no ihp-sg13g2 kit" >&2; exit 1; }
echo "setup: done"
