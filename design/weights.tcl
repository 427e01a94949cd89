# ---------------------------------------------------------------------------
# weights.tcl    unit weights of the split capacitor array
# ---------------------------------------------------------------------------
# Read by the tiler and by the array netlist script, so layout and
# schematic always hold the same units.

set weights {
    main6  64
    main5  32
    main4  16
    main3   8
    main2   4
    main1   2
    main0   1
    maind   1
    sub6   64
    sub5   32
    sub4   16
    sub3    8
    sub2    4
    sub1    2
    sub0    1
    subd    1
}
