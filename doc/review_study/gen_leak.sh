#!/bin/sh
# ------------------------------------------------------------
# gen_leak.sh: write the reset-switch leakage decks per corner
# ------------------------------------------------------------
set -e
cd "$(dirname "$0")"

while read corner process vdd temp; do
  deck=leak_$corner.sp
  probes=""
  for tag in 015 018 025 035 05 10; do
    probes="$probes i(Vsense_n$tag) i(Vsense_p$tag) i(Vsense_g$tag)"
  done
  {
    echo "reset transmission gate off-state leakage at $corner"
    echo "* ------------------------------------------------------------"
    echo "* $deck: off current into the top side, $corner"
    echo "* ------------------------------------------------------------"
    echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    echo ".options temp=$temp gmin=1e-15"
    echo ".param vdd=$vdd"
    echo
    echo "* supplies and swept top plate"
    echo "Vdd vdd 0 {vdd}"
    echo "Vcm vcm 0 {vdd/2}"
    echo "Vtop top 0 0"
    echo
    echo "* Drain diffusion is drawn 0.29 um long so the junction leakage counts."
    echo "* Gmin is cut to 1e-15 S because the default 1e-12 S across each junction"
    echo "* reads as about 1 pA per volt, larger than the real junction current at 27 C."
    for length in 0.15 0.18 0.25 0.35 0.5 1.0; do
      tag=$(echo $length | tr -d .)
      echo
      echo "* single devices at L = $length"
      echo "Vsense_n$tag top top_n$tag 0"
      echo "Xn$tag top_n$tag 0 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58"
      echo "Vsense_p$tag top top_p$tag 0"
      echo "Xp$tag top_p$tag vdd vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58"
      echo
      echo "* gate of 1 um nmos and 2 um pmos at L = $length"
      echo "Vsense_g$tag top top_g$tag 0"
      echo "Xgn$tag top_g$tag 0 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=$length ad=0.29 as=0.29 pd=2.58 ps=2.58"
      echo "Xgp$tag top_g$tag vdd vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=$length ad=0.58 as=0.58 pd=4.58 ps=4.58"
    done
    echo
    echo ".control"
    echo "dc Vtop 0 $vdd 0.01"
    echo "wrdata leak_$corner.dat $probes"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > $deck
done <<'LIST'
ff_1v98_125c ff 1.98 125
tt_1v80_27c tt 1.80 27
ss_1v62_125c ss 1.62 125
LIST
