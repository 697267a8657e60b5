#!/bin/bash
# The logic's flow: klastep_ctrl synthesised, placed and routed by the kit's stock OpenROAD flow
# (ihp-sg13g2, slow and fast corners), then each corner's slack in a session of its own and the
# power at 1.2 V from one conversion's activity on the routed netlist. Output in build/flow/.
set -eo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
res=$out/results/ihp-sg13g2/klastep_ctrl/base
export KLASTEP_ROOT=$root REPORT_RESULTS=$res
rm -rf "$out" && mkdir -p "$out"
start=$(date +%s)

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 finish \
  > "$out/orfs.log" 2>&1 || { tail -40 "$out/orfs.log"; echo "flow: the stock flow failed" >&2; exit 1; }

# one conversion of the logic bench on the routed netlist, dumped for its activity
python3 "$root/benches/logic.py" --netlist "$res/6_final.v" --vcd "$out/conversion.vcd" \
  --vcd-conv 1 > "$out/gate_bench.log"

for corner in slow fast; do
  case $corner in
    slow) REPORT_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) REPORT_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  REPORT_CORNER=$corner REPORT_LIB=$REPORT_LIB \
    openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > "$out/timing_$corner.txt" 2>&1
done
# the typical Liberty is 1.2 V, 25 C (the specification's power row is at 27 C)
REPORT_CORNER=typ REPORT_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  REPORT_VCD="$out/conversion.vcd" REPORT_VCD_SCOPE=tb_logic/dut/u_ctrl \
  openroad -exit -no_init -threads 2 "$root/flow/report.tcl" > "$out/power_report.txt" 2>&1
w=$(awk '$1 == "Total" && NF == 6 {print $5}' "$out/power_report.txt")
[ -n "$w" ] || { echo "flow: no power figure in $out/power_report.txt" >&2; exit 1; }
python3 -c "print(f'logic_power_mw = {float(\"$w\") * 1e3:.4f}')" > "$out/power.txt.tmp"
echo "# typical Liberty (1.2 V, 25 C; the power row is at 27 C), one conversion's activity" >> "$out/power.txt.tmp"
# the children's CPU time (the second line of `times`, user and system)
times > "$out/times.txt"
cpu=$(awk 'NR == 2 {gsub(/[ms]/, " "); printf "%.2f", ($1 * 60 + $2 + $3 * 60 + $4) / 60}' "$out/times.txt")
printf 'flow_seconds = %s\nflow_cpu_minutes = %s\n' "$(( $(date +%s) - start ))" "$cpu" > "$out/time.txt"
mv "$out/power.txt.tmp" "$out/power.txt"
