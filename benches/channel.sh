#!/usr/bin/env bash
# FEXT is the peak far-end victim voltage (either polarity) as a share of the
# aggressor's launched swing, read at its near-end pad 200 ps after the source
# edge ends. The source is a 1 V step of 100 ps (60 ps 20-80%) behind 40 ohm,
# every other line end is 40 ohm to ground, and the pads stay on.
set -euo pipefail

root=$(pwd)
tool=$root/build/model/route_tool
model=$root/build/model/ulldq_model
elements=$root/channel/route_elements.txt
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

# The victim's pulse and the crosstalk pulse from n1 go through ngspice and
# through the C++ route with the same 40 ohm ends and pads. The pulse is
# 625 ps from edge start to edge start with 50 ps linear edges.
pulse_deck=$work/channel_pulse.sp
pulse_log=$work/channel_pulse.log
model_log=$work/channel_model.log
waves=$work/channel_pulse.txt
{
    echo "route pulse against the C++ route"
    if [ -n "$header" ]; then echo ".include $header"; fi
    echo ".include $netlist"
    echo ".include $root/channel/route.spice"
    cat <<EOF

* VICTIM PULSE
vpulse p_src 0 pwl(0 0 100p 0 150p 1 725p 1 775p 0)
rpulse p_src p_near 40
xpulse p_near p_far p_n1_near p_n1_far p_n2_near p_n2_far 0 route_dq
rp1 p_far 0 40
rp2 p_n1_near 0 40
rp3 p_n1_far 0 40
rp4 p_n2_near 0 40
rp5 p_n2_far 0 40

* CROSSTALK PULSE FROM N1
vcross x_src 0 pwl(0 0 100p 0 150p 1 725p 1 775p 0)
rcross x_src x_n1_near 40
xcross x_near x_far x_n1_near x_n1_far x_n2_near x_n2_far 0 route_dq
rx1 x_near 0 40
rx2 x_far 0 40
rx3 x_n1_far 0 40
rx4 x_n2_near 0 40
rx5 x_n2_far 0 40

.control
set num_threads=1
tran 1p 20n 0 1p
linearize v(p_far) v(x_far)
wrdata $waves v(p_far) v(x_far)
.endc
.end
EOF
} > "$pulse_deck"

# RUNS
for source in "$root/model/route.hpp" "$root/model/route.cpp" "$root/model/route_tool.cpp"; do
    if [ ! -x "$tool" ] || [ "$source" -nt "$tool" ]; then
        echo "channel: $tool is missing or older than $source, run make route-tool" >&2
        exit 1
    fi
done
for source in "$root"/model/*.cpp "$root"/model/*.hpp; do
    if [ ! -x "$model" ] || [ "$source" -nt "$model" ]; then
        echo "channel: $model is missing or older than $source, run make model" >&2
        exit 1
    fi
done

if ! ngspice -b "$deck" > "$log" 2>&1; then
    echo "channel: ngspice failed, see $log" >&2
    exit 1
fi
rm -f "$waves"
if ! ngspice -b "$pulse_deck" > "$pulse_log" 2>&1 || [ ! -s "$waves" ]; then
    echo "channel: ngspice pulse run failed, see $pulse_log" >&2
    exit 1
fi

# The crosstalk pulse is printed as a second pulse_error_pct, as a share of
# its own peak.
if ! "$tool" pulse-error "$elements" route_dq "$waves" --rs 40 --rl 40 --dt 1e-12 \
        --start 100e-12 --width 625e-12 --edge 50e-12 > "$model_log" 2>&1; then
    echo "channel: route_tool pulse-error failed, see $model_log" >&2
    exit 1
fi
sed -i 's/^fext_pulse_error_pct = /pulse_error_pct = /' "$model_log"
if ! "$tool" rc-check >> "$model_log" 2>&1; then
    echo "channel: route_tool rc-check failed, see $model_log" >&2
    exit 1
fi

# SWITCHED ENDS
# The model's route behind the driver's switched ends against the same
# switched conductances on route in ngspice, once for each de-emphasis code.
# The ends are those of the committed tt block figures, and the route itself
# has no corner.
if ! python3 "$root/channel/switched_ends.py" --figures "$root/model/figures_tt.json" --elements "$elements" \
        --model "$model" --netlist "$netlist" ${header:+--header "$header"} --work "$work" >> "$model_log" 2>&1; then
    echo "channel: switched ends failed, see $model_log" >&2
    exit 1
fi

# FIGURES
# Every figure must appear as a plain number the expected number of times.
status=0
for pair in loss_800_db:1 loss_13db_route_db:1 fext_pct:2 pad_cap_ff:4 pulse_error_pct:2 rc_step_error_pct:1 \
        switched_end_error_mv:4; do
    name=${pair%%:*}
    want=${pair##*:}
    values=$(cat "$log" "$model_log" |
        awk -v n="$name" '$1 == n && $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ {print $3}')
    count=$(printf '%s' "$values" | grep -c . || true)
    if [ "$count" -ne "$want" ]; then
        echo "channel: $name read $count times, expected $want, see $log and $model_log" >&2
        status=1
        continue
    fi
    for value in $values; do echo "$name = $value"; done
done
if grep -qi "error" "$log" "$pulse_log"; then
    echo "channel: ngspice reported an error, see $log and $pulse_log" >&2
    status=1
fi

# CPU
# Every child above ran in the foreground and has been waited for, so times
# counts it. times must run in this shell, not in a pipe's subshell, and its
# second line holds the children's user and system time.
wait
times > "$work/channel_times.txt"
cpu=$(awk 'function sec(t) { split(t, p, "m"); return p[1] * 60 + p[2] }
    { total += sec($1) + sec($2) } END { printf "%.1f", total }' "$work/channel_times.txt")
echo "cpu_s = $cpu"
exit $status
