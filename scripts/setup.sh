#!/usr/bin/env bash
set -euo pipefail

# The EDA tools and the PDK come with the machine. System packages and the
# Python packages are installed here, and a missing tool stops the setup.
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends make g++ > /dev/null
python3 -m pip install -q --root-user-action=ignore -r "$(dirname "$0")/../requirements.txt"

for tool in ngspice verilator yosys sta openroad iverilog vvp magic netgen klayout signoff; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: PDK_ROOT holds no sky130A"; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME holds no OpenROAD-flow-scripts"; exit 1; }
"${PYTHON_EXE:-python3}" -c "import klayout.db" || { echo "setup: ${PYTHON_EXE:-python3} has no klayout module"; exit 1; }
