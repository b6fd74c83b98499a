#!/usr/bin/env bash
# balnest set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# check the machine's own tools
missing=()
for tool in ngspice make patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]} from Debian"
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi
if ! command -v signoff >/dev/null; then
  echo "setup: the sign-off command 'signoff' is not on PATH; it comes with the machine and cannot be installed here" >&2
  exit 1
fi
for tool in magic netgen klayout; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH; the layout flow uses the build that comes with the machine, which this script does not install" >&2
    exit 1
  fi
done
if ! command -v xschem >/dev/null; then
  echo "setup: xschem is not on PATH; make schematic-check netlists the testbench schematic with the build that comes with the machine, which this script does not install" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ]; then
  echo "setup: no IHP SG13G2 kit under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi

# make the Python environment
echo "setup: Python packages into build/venv"
python3 -m venv build/venv
build/venv/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
echo "setup: done; put $(pwd)/build/venv/bin first on PATH"
