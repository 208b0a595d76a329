#!/usr/bin/env bash
# FEXT is the peak far-end victim voltage (either polarity) as a share of the
# aggressor's launched swing, read at its near-end pad 200 ps after the source
# edge ends. The source is a 1 V step of 100 ps (60 ps 20-80%) behind 40 ohm,
# every other line end is 40 ohm to ground, and the pads stay on.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
header=${SIGNOFF_HEADER:-}
mkdir -p "$work"
deck=$work/channel.sp
log=$work/channel.log

{
    echo "route loss, crosstalk and pad capacitance"
    if [ -n "$header" ]; then echo ".include $header"; fi
    echo ".include $netlist"
    echo ".include $root/channel/route.spice"
    echo ".include $root/channel/route_13db.spice"
    cat <<'EOF'

* LOSS, PADS APART
vloss in_loss 0 dc 0 ac 2
rloss_source in_loss near_loss 40
xloss near_loss far_loss 0 route cpad=0
rloss_load far_loss 0 40

vstretch in_stretch 0 dc 0 ac 2
rstretch_source in_stretch near_stretch 40
xstretch near_stretch far_stretch 0 route_13db cpad=0
rstretch_load far_stretch 0 40

* PAD ELEMENT
xpad near_pad far_pad 0 route
rpad_near near_pad 0 40
rpad_far far_pad 0 40

* FEXT FROM N1
vagg1 src1 0 pwl(0 0 200p 0 300p 1)
ragg1 src1 a_n1_near 40
xfext1 a_near a_far a_n1_near a_n1_far a_n2_near a_n2_far 0 route_dq
ra1 a_near 0 40
ra2 a_far 0 40
ra3 a_n1_far 0 40
ra4 a_n2_near 0 40
ra5 a_n2_far 0 40

* FEXT FROM N2
vagg2 src2 0 pwl(0 0 200p 0 300p 1)
ragg2 src2 b_n2_near 40
xfext2 b_near b_far b_n1_near b_n1_far b_n2_near b_n2_far 0 route_dq
rb1 b_near 0 40
rb2 b_far 0 40
rb3 b_n1_near 0 40
rb4 b_n1_far 0 40
rb5 b_n2_far 0 40

.control
set num_threads=1
ac lin 1 800meg 800meg
let loss10 = -db(mag(v(far_loss)))
let loss13 = -db(mag(v(far_stretch)))
echo "loss_800_db = $&loss10"
echo "loss_13db_route_db = $&loss13"

tran 1p 3n
meas tran launch1 find v(a_n1_near) at=500p
meas tran high1 max v(a_far)
meas tran low1 min v(a_far)
meas tran launch2 find v(b_n2_near) at=500p
meas tran high2 max v(b_far)
meas tran low2 min v(b_far)
let fext1 = 100 * max(abs(high1), abs(low1)) / launch1
let fext2 = 100 * max(abs(high2), abs(low2)) / launch2
echo "fext_pct = $&fext1"
echo "fext_pct = $&fext2"

let pad1 = 1e15 * @c.xpad.cpad_w_near[capacitance]
let pad2 = 1e15 * @c.xpad.cpad_w_far[capacitance]
let pad3 = 1e15 * @c.xfext1.cpad_v_near[capacitance]
let pad4 = 1e15 * @c.xfext1.cpad_v_far[capacitance]
echo "pad_cap_ff = $&pad1"
echo "pad_cap_ff = $&pad2"
echo "pad_cap_ff = $&pad3"
echo "pad_cap_ff = $&pad4"
.endc
.end
EOF
} > "$deck"

if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "channel: ngspice failed, see $log" >&2
    exit 1
fi

# Every figure must appear as a plain number the expected number of times.
status=0
for pair in loss_800_db:1 loss_13db_route_db:1 fext_pct:2 pad_cap_ff:4; do
    name=${pair%%:*}
    want=${pair##*:}
    values=$(awk -v n="$name" '$1 == n && $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ {print $3}' "$log")
    count=$(printf '%s' "$values" | grep -c . || true)
    if [ "$count" -ne "$want" ]; then
        echo "channel: $name read $count times, expected $want, see $log" >&2
        status=1
        continue
    fi
    for value in $values; do echo "$name = $value"; done
done
if grep -qi "error" "$log"; then
    echo "channel: ngspice reported an error, see $log" >&2
    status=1
fi
exit $status
