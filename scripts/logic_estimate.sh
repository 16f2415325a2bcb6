#!/bin/sh
# The logic's size and timing estimate before the flow: yosys (one thread) synthesises
# rtl/catrak_logic.sv onto the kit's slow asap7 RVT library (ss, 0.63 V, 100 C: the flow's WC
# corner files), abc maps it against a 1333 ps target, and OpenSTA reports the worst setup path at
# 750 MHz with a 5 % derate (no wires, no placement: an estimate, not the flow's figure).
#     scripts/logic_estimate.sh [OUT]      (default /tmp/logic_estimate)
# Prints the cell and flop counts (yosys stat) and the worst path (sta).
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-/tmp/logic_estimate}
LIB_DIR=${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7/lib/NLDM
mkdir -p "$OUT"
export TMPDIR=/tmp
for f in AO_RVT_SS_nldm_211120 OA_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 SIMPLE_RVT_SS_nldm_211120; do
    [ -s "$OUT/$f.lib" ] || zcat "$LIB_DIR/asap7sc7p5t_$f.lib.gz" > "$OUT/$f.lib"
done
cp "$LIB_DIR/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib" "$OUT/SEQ_RVT_SS.lib"
LIBS="$OUT/AO_RVT_SS_nldm_211120.lib $OUT/OA_RVT_SS_nldm_211120.lib $OUT/INVBUF_RVT_SS_nldm_220122.lib $OUT/SIMPLE_RVT_SS_nldm_211120.lib $OUT/SEQ_RVT_SS.lib"
LIBARGS=""
for l in $LIBS; do LIBARGS="$LIBARGS -liberty $l"; done
SRC=""
for m in prbs7_chk16 pd_vote8 trim_sar track_acc eye_scan dskw_search catrak_cal lock_chk train_seq catrak_regs catrak_logic; do
    [ -f "$ROOT/rtl/$m.sv" ] && SRC="$SRC $ROOT/rtl/$m.sv"
done
# the flow's abc settings (its abc_speed script, driving cell and load of asap7's config.mk)
printf 'set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n' > "$OUT/abc.constr"
cat > "$OUT/syn.ys" <<YS
read_verilog -sv $SRC
synth -top catrak_logic -flatten
opt_clean -purge
stat
dfflegalize -cell \$_DFF_P_ 01
dfflibmap -liberty $OUT/SEQ_RVT_SS.lib -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
abc -script $FLOW_HOME/scripts/abc_speed.script -constr $OUT/abc.constr -D 1333 $LIBARGS -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
opt_clean
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
stat $LIBARGS
write_verilog -noattr -noexpr $OUT/catrak_logic.v
YS
yosys -q -l "$OUT/yosys.log" "$OUT/syn.ys" > /dev/null 2>&1
sed -i "s/ signed / /" "$OUT/catrak_logic.v"     # OpenSTA reads no signed nets
cat > "$OUT/sta.tcl" <<TCL
foreach l {$LIBS} { read_liberty \$l }
read_verilog $OUT/catrak_logic.v
link_design catrak_logic
create_clock -name clk -period 1333 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_checks -path_delay max -group_path_count 3 -endpoint_path_count 1 -format full -fields {net fanout} -digits 1
report_wns -digits 1
report_tns -digits 1
exit
TCL
sta -no_init -no_splash -exit "$OUT/sta.tcl" > "$OUT/sta.log" 2>&1 || { cat "$OUT/sta.log"; exit 1; }
# yosys's statistics: the first after synth (generic cells), the last after mapping
GEN=$(grep -E '^ +[0-9]+ +(- )?cells$|^ +[0-9]+ cells$' "$OUT/yosys.log" | head -1 | awk '{print $1}')
MAP=$(grep -E '^ +[0-9]+ +[0-9.E+]+ +cells$' "$OUT/yosys.log" | tail -1 | awk '{print $1}')
FLOPS=$(grep -cE '^ +DFF[A-Za-z0-9_]+ ' "$OUT/catrak_logic.v" || true)
WNS=$(awk '/^wns/{print $3}' "$OUT/sta.log")
SLACK=$(grep -m1 'slack' "$OUT/sta.log" | awk '{print $1}')
echo "generic_cells = $GEN"
echo "mapped_cells = $MAP"
echo "flops = $FLOPS"
echo "worst_setup_slack_ps = $SLACK"
echo "# worst paths: $OUT/sta.log"
[ -n "$GEN" ] && [ -n "$MAP" ] && [ "$FLOPS" -gt 0 ] && [ -n "$SLACK" ]
