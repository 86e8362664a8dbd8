#!/usr/bin/env bash
# usage: studies/timepoint_cost/run.sh [extracted|schematic]
# prints the cost figures of sqr_two_tone.sp as name = value lines
set -euo pipefail

die() { echo "run.sh: ERROR: $*" >&2; exit 1; }

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
which=${1:-extracted}
deck=$here/sqr_two_tone.sp

: "${PDK_ROOT:?run.sh: ERROR: PDK_ROOT is not set}"
export PDK_ROOT PDK=ihp-sg13g2
kit_ngspice=$PDK_ROOT/$PDK/libs.tech/ngspice
[ -f "$kit_ngspice/.spiceinit" ] || die "no $kit_ngspice/.spiceinit"
[ -f "$kit_ngspice/models/cornerMOSlv.lib" ] || die "no $kit_ngspice/models/cornerMOSlv.lib"
command -v ngspice >/dev/null || die "ngspice is not on PATH"
command -v taskset >/dev/null || die "taskset is not on PATH"
[ -f "$deck" ] || die "no deck $deck"

cd "$root"
case "$which" in
    extracted)
        signoff extract signoff/ctg_sg13g2.toml sqr || die "signoff extract failed"
        netlist=$root/build/extracted/sqr.spice ;;
    schematic)
        netlist=$root/schematics/sg13g2/sqr.spice ;;
    *)
        die "unknown netlist '$which' (extracted or schematic)" ;;
esac
[ -s "$netlist" ] || die "netlist $netlist is missing or empty"
grep -qi '^\.subckt sqr ' "$netlist" || die "netlist $netlist holds no .subckt sqr"

run=$root/build/timepoint_cost/$(date -u +%Y%m%dT%H%M%SZ)-$which
mkdir -p "$run"
cp "$kit_ngspice/.spiceinit" "$run/.spiceinit"
# the deck's own .include names the extracted netlist; point the copy at the one under test
sed -e "s|^\.include .*sqr\.spice\$|.include $netlist|" "$deck" > "$run/sqr_two_tone.sp"
grep -qx "\.include $netlist" "$run/sqr_two_tone.sp" || die "could not point the deck at $netlist"

cd "$run"
status=0
/usr/bin/time -f '%U %S %e' -o process.time \
    taskset -c 0 ngspice -b sqr_two_tone.sp > ngspice.log 2>&1 || status=$?
[ "$status" -eq 0 ] || { tail -n 30 ngspice.log >&2; die "ngspice exited with $status (log: $run/ngspice.log)"; }
if grep -Eiq '^(error|.*fatal)|simulation\(s\) aborted|timestep too small|no convergence|can.t find|could not find|unknown (model|subckt)' ngspice.log; then
    grep -Ein '^(error|.*fatal)|simulation\(s\) aborted|timestep too small|no convergence|can.t find|could not find|unknown (model|subckt)' ngspice.log | head -n 20 >&2
    die "ngspice reported errors (log: $run/ngspice.log)"
fi

figures=$(grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' ngspice.log || true)
value() { awk -v k="$1" '$1 == k { print $3 }' <<<"$figures"; }
for key in id_main points_10p stored_10p cpu_10p per_point_10p points_5p stored_5p cpu_5p per_point_5p; do
    [ -n "$(value "$key")" ] || die "ngspice printed no '$key' (log: $run/ngspice.log)"
done
# an 80 ns run takes at least 8000 steps of 10 ps and 16000 of 5 ps
awk -v a="$(value points_10p)" -v b="$(value points_5p)" 'BEGIN { exit !(a >= 8000 && b >= 16000) }' \
    || die "too few time points: $(value points_10p) and $(value points_5p) (log: $run/ngspice.log)"
[ "$(value points_10p)" = "$(value stored_10p)" ] && [ "$(value points_5p)" = "$(value stored_5p)" ] \
    || die "ngspice's timepoint count differs from the stored time vector (log: $run/ngspice.log)"
awk -v i="$(value id_main)" 'BEGIN { exit !(i > 0.8e-3 && i < 1.2e-3) }' \
    || die "bias is off: id_main = $(value id_main), wanted about 1 mA"

read -r user sys wall < process.time
devices=$(grep -Eci '^[xm]' "$netlist" || true)
caps=$(grep -Eci '^c' "$netlist" || true)

echo "date = $(date -u +%Y-%m-%dT%H:%M:%SZ)"
echo "machine = $(nproc) cores, $(awk -F': ' '/^model name/ { print $2; exit }' /proc/cpuinfo)"
echo "netlist = ${netlist#"$root"/}"
echo "devices = $devices"
echo "capacitors = $caps"
echo "run_folder = ${run#"$root"/}"
echo "$figures"
echo "process_user = $user"
echo "process_sys = $sys"
echo "process_wall = $wall"
