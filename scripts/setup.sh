#!/usr/bin/env bash
# Tool set-up for caudsm on a fresh machine
set -euo pipefail

# install the Debian packages that are missing
need=()
command -v make >/dev/null || need+=(make)
command -v tclsh >/dev/null || need+=(tcl)
echo 'package require math::optimize; package require tcltest' | tclsh >/dev/null 2>&1 || need+=(tcllib)
command -v ngspice >/dev/null || need+=(ngspice)
command -v xschem >/dev/null || need+=(xschem)
command -v git >/dev/null || need+=(git)
command -v iverilog >/dev/null || need+=(iverilog)
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: installing ${need[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi

# check what no package brings
for tool in signoff ngspice xschem tclsh make magic netgen klayout iverilog vvp yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: no sky130A kit under PDK_ROOT='${PDK_ROOT:-}'" >&2; exit 1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: no OpenROAD-flow-scripts under FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }

# xschem wants a folder of its own under HOME
mkdir -p "$HOME/.xschem"
echo "setup: tools ready"
