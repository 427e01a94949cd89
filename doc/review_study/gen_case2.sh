#!/bin/sh
# ------------------------------------------------------------
# gen_case2.sh: write the late-test-word decks per corner
# ------------------------------------------------------------
set -e
cd "$(dirname "$0")"

# name, nmos w and l, pmos w and l
cat > case2_gates.txt <<'GATES'
n1p2_l015 1 0.15 2 0.15
n4p2_l05 4 0.5 2 0.5
GATES

while read corner process vdd temp; do
  deck=case2_$corner.sp
  {
    echo "late MSB test word after sampling at $corner"
    echo "* ------------------------------------------------------------"
    echo "* $deck: top plate with the old word kept, $corner"
    echo "* ------------------------------------------------------------"
    echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    echo ".options temp=$temp gmin=1e-15 method=gear"
    echo ".param vdd=$vdd"
    echo ".param unit=34.445f"
    echo ".param half={128*unit}"
    echo ".param parasitic={0.1*256*unit}"
    echo
    echo "* supplies"
    echo "Vdd vdd 0 {vdd}"
    echo "Vcm vcm 0 {vdd/2}"
    echo
    echo "* SAMPLE_TOP falls at 2 us, SAMPLE at 3 us, the register loads the MSB test word at 13 us"
    echo "Vsample_top sample_top 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)"
    echo "Vsample_top_bar sample_top_bar 0 pwl(0 0 2u 0 2.01u {vdd})"
    echo
    echo "* ideal bottom-plate drives, MAIN and SUB halves"
    echo "* a: VIN = 0, old word all ones"
    echo "Vmain_a_late main_a_late 0 pwl(0 0 3u 0 3.001u {vdd} 13u {vdd} 13.001u 0)"
    echo "Vsub_a_late sub_a_late 0 pwl(0 0 3u 0 3.001u {vdd})"
    echo "Vmain_a_early main_a_early 0 0"
    echo "Vsub_a_early sub_a_early 0 pwl(0 0 3u 0 3.001u {vdd})"
    echo "* b: VIN = VREF, old word all zeros"
    echo "Vmain_b_late main_b_late 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)"
    echo "Vsub_b_late sub_b_late 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 13u 0 13.001u {vdd})"
    echo "Vmain_b_early main_b_early 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)"
    echo "Vsub_b_early sub_b_early 0 {vdd}"
    while read gate nw nl pw pl; do
      for case in a b; do
        for order in late early; do
          tag=${case}_${order}_$gate
          echo
          echo "* array and reset gate $gate, case $case, word $order"
          echo "Cmain_$tag top_$tag main_${case}_$order {half}"
          echo "Csub_$tag top_$tag sub_${case}_$order {half}"
          echo "Cparasitic_$tag top_$tag 0 {parasitic}"
          echo "Vsense_$tag top_$tag gate_$tag 0"
          echo "Xn_$tag gate_$tag sample_top vcm 0 sky130_fd_pr__nfet_01v8 w=$nw l=$nl ad={0.29*$nw} as={0.29*$nw} pd={2*$nw+0.58} ps={2*$nw+0.58}"
          echo "Xp_$tag gate_$tag sample_top_bar vcm vdd sky130_fd_pr__pfet_01v8 w=$pw l=$pl ad={0.29*$pw} as={0.29*$pw} pd={2*$pw+0.58} ps={2*$pw+0.58}"
        done
      done
    done < case2_gates.txt
    echo
    echo ".control"
    echo "save all"
    while read gate nw nl pw pl; do
      for case in a b; do
        tag=${case}_late_$gate
        echo "save @m.xn_$tag.msky130_fd_pr__nfet_01v8[ibd] @m.xp_$tag.msky130_fd_pr__pfet_01v8[ibd]"
      done
    done < case2_gates.txt
    echo "tran 2n 24u 0 5n"
    while read gate nw nl pw pl; do
      for case in a b; do
        tag=${case}_late_$gate
        echo "meas tran njunction_$tag integ @m.xn_$tag.msky130_fd_pr__nfet_01v8[ibd] from=3u to=13u"
        echo "meas tran pjunction_$tag integ @m.xp_$tag.msky130_fd_pr__pfet_01v8[ibd] from=3u to=13u"
      done
    done < case2_gates.txt
    while read gate nw nl pw pl; do
      for case in a b; do
        for order in late early; do
          tag=${case}_${order}_$gate
          echo "meas tran held_$tag find v(top_$tag) at=2.9u"
          echo "meas tran jump_$tag find v(top_$tag) at=3.01u"
          echo "meas tran peak_$tag max v(top_$tag) from=3u to=12.99u"
          echo "meas tran trough_$tag min v(top_$tag) from=3u to=12.99u"
          echo "meas tran at1u_$tag find v(top_$tag) at=4u"
          echo "meas tran at10u_$tag find v(top_$tag) at=12.99u"
          echo "meas tran final_$tag find v(top_$tag) at=23u"
          echo "meas tran charge100n_$tag integ i(Vsense_$tag) from=3u to=3.1u"
          echo "meas tran charge1u_$tag integ i(Vsense_$tag) from=3u to=4u"
          echo "meas tran charge10u_$tag integ i(Vsense_$tag) from=3u to=13u"
        done
      done
    done < case2_gates.txt
    echo "quit"
    echo ".endc"
    echo ".end"
  } > $deck
done <<'LIST'
ss_1v62_m40c ss 1.62 -40
tt_1v80_27c tt 1.80 27
ss_1v62_125c ss 1.62 125
ff_1v98_125c ff 1.98 125
LIST
