#!/usr/bin/env bash
# Installs the Debian packages that the build, the benches and the datasheet use, and any named on
# the command line. ngspice, Verilator, Icarus, Yosys, Magic, OpenROAD with its flow, signoff and
# the SKY130 kit come with the machine and are checked, not installed.
set -euo pipefail

packages="cmake g++ make gawk patch python3 time $*"
missing=""
for package in $packages; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing="$missing $package"
done
if [ -n "$missing" ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

for tool in ngspice signoff verilator iverilog vvp yosys openroad magic; do
  command -v "$tool" > /dev/null || { echo "error: $tool is not on the PATH" >&2; exit 1; }
done
[ -f "${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice" ] \
  || { echo "error: the SKY130 kit is not under $PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] \
  || { echo "error: the OpenROAD flow is not under $FLOW_HOME" >&2; exit 1; }
