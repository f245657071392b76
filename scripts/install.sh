#!/usr/bin/env bash
# Installs what the build and tests use where the machine lacks it.
set -euo pipefail
source "$(dirname "$0")/env.sh"

missing=()
for tool in ngspice magic netgen klayout; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  declare -A package=([ngspice]=ngspice [magic]=magic [netgen]=netgen-lvs [klayout]=klayout)
  apt-get update -qq
  for tool in "${missing[@]}"; do
    apt-get install -y -qq "${package[$tool]}"
  done
fi

python=${PYTHON_EXE:-python3}
if ! "$python" -c 'import klayout.db' 2>/dev/null; then
  "$python" -m pip install --quiet klayout
fi

command -v signoff >/dev/null || { echo "install: the signoff command is not on PATH" >&2; exit 1; }
[ -f "${PDK_ROOT:?PDK_ROOT must name the folder of the kits}/sky130A/libs.tech/combined/sky130.lib.spice" ] || {
  echo "install: no sky130A kit under PDK_ROOT" >&2
  exit 1
}
command -v cargo >/dev/null || { echo "install: no cargo on PATH" >&2; exit 1; }
cargo fetch --locked
