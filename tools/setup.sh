#!/usr/bin/env bash
# -------------------------------------------------------------------
# setup.sh  packages that the build and the benches need
# -------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
missing=()
command -v make >/dev/null || missing+=(make)
command -v g++ >/dev/null || missing+=(g++)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q && apt-get install -y -q "${missing[@]}"
fi
# The machine's image carries these; no registry serves them, so a missing one stops here.
for tool in ngspice verilator openvaf iverilog vvp signoff magic netgen klayout yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
# the SAR's flow (make flow, bench sar_flow) runs the OpenROAD flow's own Makefile
[ -f "${FLOW_HOME:-}/platforms/sky130hd/config.mk" ] || { echo "setup: no OpenROAD flow with sky130hd at FLOW_HOME" >&2; exit 1; }
# the layout script draws with KLayout's Python module
"${PYTHON_EXE:-python3}" -c "import klayout.db" || { echo "setup: no klayout module in ${PYTHON_EXE:-python3}" >&2; exit 1; }
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
