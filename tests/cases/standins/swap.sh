#!/bin/bash
# Runs the lane at one corner with the named blocks on transistors and the
# rest as stand-ins: swap.sh NAME "transistor cells" "stand-in blocks" [codes] [corner]
set -eu
cd "$(dirname "$0")/../../.."
name=$1
cells=$2
standins=$3
codes=${4:-}
corner=${5:-tt_025C_1v80}
list=$(for cell in $cells; do printf '"%s", ' "$cell"; done)
mkdir -p build/swap
cat > "build/swap/$name.toml" <<TOML
include = "signoff/ulldq.limits.toml"
name = "$name"
[library]
cells = [${list%, }]
schematic = "analog/{cell}.spice"
[spice]
init = ["set num_threads=1"]
[[bench]]
name = "lane"
command = "python3 benches/lane.py"
cell = [${list%, }]
minutes = 60
TOML
ULLDQ_CODES="$codes" ULLDQ_STANDIN="$standins" \
    signoff sim "build/swap/$name.toml" lane --corner "$corner" --samples 0 | grep -v '^row'
