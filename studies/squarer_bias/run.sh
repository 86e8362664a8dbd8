#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
run=$here/../../build/squarer_bias
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
export PDK=ihp-sg13g2

for corner in tt ss ff; do
    sed "s/mos_tt/mos_$corner/" "$here/sqr_bias.sp" > "$run/sqr_bias_$corner.sp"
    (cd "$run" && ngspice -b "sqr_bias_$corner.sp" > "sqr_bias_$corner.out" 2>&1) || {
        echo "squarer_bias: ngspice failed at $corner, see $run/sqr_bias_$corner.out" >&2
        exit 1
    }
    grep -E '^(vgs_1ma_v|gm_1ma_ms|overdrive_v|gm_chord_ms) = [0-9.e+-]+$' "$run/sqr_bias_$corner.out" | sed "s/ =/_$corner =/"
    grep -q '^vgs_1ma_v = [0-9]' "$run/sqr_bias_$corner.out" || {
        echo "squarer_bias: no 1 mA point at $corner" >&2
        exit 1
    }
done
