#!/bin/sh
# ------------------------------------------------------------
# gen_ron.sh: write the reset-switch on-resistance decks per corner
# ------------------------------------------------------------
set -e
cd "$(dirname "$0")"

while read corner process vdd temp; do
  deck=ron_$corner.sp
  {
    echo "reset transmission gate on-resistance at VCM, $corner"
    echo "* ------------------------------------------------------------"
    echo "* $deck: small-signal on-resistance at VCM, $corner"
    echo "* ------------------------------------------------------------"
    echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    echo ".options temp=$temp gmin=1e-15"
    echo ".param vdd=$vdd"
    echo
    echo "* supplies, top held 1 mV above VCM"
    echo "Vdd vdd 0 {vdd}"
    echo "Vcm vcm 0 {vdd/2}"
    echo "Vtop top 0 {vdd/2+1m}"
    for length in 0.15 0.18 0.25 0.35 0.5 1.0; do
      tag=$(echo $length | tr -d .)
      echo
      echo "* devices at L = $length"
      echo "Vsense_n$tag top top_n$tag 0"
      echo "Xn$tag top_n$tag vdd vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58"
      echo "Vsense_p$tag top top_p$tag 0"
      echo "Xp$tag top_p$tag 0 vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58"
      echo "Vsense_g$tag top top_g$tag 0"
      echo "Xgn$tag top_g$tag vdd vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58"
      echo "Xgp$tag top_g$tag 0 vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=$length ad=0.58 as=0.58 pd=4.58 ps=4.58"
    done
    echo
    echo ".control"
    echo "op"
    for tag in 015 018 025 035 05 10; do
      echo "print 1m/i(Vsense_n$tag) 1m/i(Vsense_p$tag) 1m/i(Vsense_g$tag)"
    done
    echo "quit"
    echo ".endc"
    echo ".end"
  } > $deck
done <<'LIST'
ss_1v62_m40c ss 1.62 -40
ss_1v62_125c ss 1.62 125
tt_1v80_27c tt 1.80 27
ff_1v98_125c ff 1.98 125
LIST
