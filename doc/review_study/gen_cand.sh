#!/bin/sh
# ------------------------------------------------------------
# gen_cand.sh: write the candidate reset-gate decks per corner
# ------------------------------------------------------------
set -e
cd "$(dirname "$0")"

# name, nmos w and l, pmos w and l (pmos w of 0 leaves it out)
cat > cand_sizes.txt <<'SIZES'
n1p2_l015 1 0.15 2 0.15
n1p2_l025 1 0.25 2 0.25
n2p2_l05 2 0.5 2 0.5
n4p2_l035 4 0.35 2 0.35
n4p2_l05 4 0.5 2 0.5
n4p2_l10 4 1.0 2 1.0
n4_l05 4 0.5 0 0.5
SIZES

while read corner process vdd temp; do
  deck=cand_$corner.sp
  {
    echo "candidate reset transmission gates at $corner"
    echo "* ------------------------------------------------------------"
    echo "* $deck: leakage and on-resistance of candidate gates"
    echo "* ------------------------------------------------------------"
    echo ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    echo ".options temp=$temp gmin=1e-15"
    echo ".param vdd=$vdd"
    echo
    echo "* supplies, swept top for the off gates, top 1 mV above VCM for the on gates"
    echo "Vdd vdd 0 {vdd}"
    echo "Vcm vcm 0 {vdd/2}"
    echo "Vtop top 0 0"
    echo "Vtop_on top_on 0 {vdd/2+1m}"
    while read name nw nl pw pl; do
      echo
      echo "* $name off and on"
      echo "Voff_$name top off_$name 0"
      echo "Xoff_n_$name off_$name 0 vcm 0 sky130_fd_pr__nfet_01v8 w=$nw l=$nl ad={0.29*$nw} as={0.29*$nw} pd={2*$nw+0.58} ps={2*$nw+0.58}"
      echo "Von_$name top_on on_$name 0"
      echo "Xon_n_$name on_$name vdd vcm 0 sky130_fd_pr__nfet_01v8 w=$nw l=$nl ad={0.29*$nw} as={0.29*$nw} pd={2*$nw+0.58} ps={2*$nw+0.58}"
      if [ "$pw" != 0 ]; then
        echo "Xoff_p_$name off_$name vdd vcm vdd sky130_fd_pr__pfet_01v8 w=$pw l=$pl ad={0.29*$pw} as={0.29*$pw} pd={2*$pw+0.58} ps={2*$pw+0.58}"
        echo "Xon_p_$name on_$name 0 vcm vdd sky130_fd_pr__pfet_01v8 w=$pw l=$pl ad={0.29*$pw} as={0.29*$pw} pd={2*$pw+0.58} ps={2*$pw+0.58}"
      fi
    done < cand_sizes.txt
    echo
    echo ".control"
    echo "op"
    probes=""
    while read name nw nl pw pl; do
      echo "print 1m/i(Von_$name)"
      probes="$probes i(Voff_$name)"
    done < cand_sizes.txt
    echo "dc Vtop 0 $vdd 0.005"
    echo "wrdata cand_$corner.dat $probes"
    echo "quit"
    echo ".endc"
    echo ".end"
  } > $deck
done <<'LIST'
ff_1v98_125c ff 1.98 125
tt_1v80_27c tt 1.80 27
ss_1v62_125c ss 1.62 125
ss_1v62_m40c ss 1.62 -40
LIST
