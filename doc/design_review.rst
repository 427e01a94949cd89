..
   ---------------------------------------------------------------------------
   design_review.rst    findings of the plan reviews and what covers them
   ---------------------------------------------------------------------------

======================
becktile design review
======================

1 Findings
==========

The plan was reviewed before design work, and a second reading of the plan and
the specification added the cases S1 to S3. C1 was found while the comparator
was simulated, T1 and T2 while the tiler was tested and the first array
measured, T3 when the extracted comparator was measured, and T4 from the
switch study. The W rows come from the review of the revised plan at its third
turn. The table below
gives each finding with the case that fails, its severity, the fix taken and
the test or run that covers it. A finding whose part is not built yet is
marked open, with the part that will cover it and its key in
``signoff/pending``. Figures in the R and M rows are those of the plan's
review. The S, C and T rows name the study or run that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Bottom-plate drivers built as inverters keep either the VREF or the
       VSS device on while tracking. With SUB[6] high and VIN = 0 the
       64-unit group sits on a divider between VREF and VIN, and VREF
       feeds VIN.
     - serious
     - NAND and NOR drivers gated by ``sample``, so both devices are off
       while tracking and break before make on every edge.
     - Partly. ``bp_switch`` is drawn with NAND and NOR drivers gated by
       ``sample`` and signed off in ``bp_row`` (drc, lvs, pex).
       ``doc/switch_study`` (``study.py``, tables in ``results.md``) shows
       every held state drawing at most 80 nA at ff_1v98_125c, and at most
       0.062 fC passing from VREF to VSS on a control edge. The ``track``
       bench on the schematic core leaves 0.011 LSB of sampled error at most
       (``doc/core_study/results.md`` section 3.4). When SAMPLE rises with the
       SUB groups at VREF and VIN low, the VIN gates turn on before the VREF
       devices turn off, and VREF drives VIN for a few nanoseconds (up to
       87 C0 VREF^2 in one acquisition at ff_1v98_125c,
       ``doc/core_study/acquisition.md``); the drivers are not mended yet.
   * - R2
     - Removing one unit from the 128-unit MSB net was argued, but no net
       holds 128 units, and a layout-only change fails LVS, which leaves the
       linearity row without a clean netlist.
     - serious
     - One weight list, ``design/weights.tcl``, read by the tiler and by the
       netlist script. The fault edits that list, so LVS stays clean.
     - Done. ``layout/cdac.tcl`` and ``netlist/cdac_netlist.tcl`` both read
       the list, ``tests/test_netlist.py`` checks the typed-out units, and
       signoff's lvs of ``cdac`` passes. ``tests/faults/msb_unit_removed.patch``
       gives SUB[6] 63 units and a dummy in the freed site; lvs and drc pass
       on the faulted copy, and ``spec:linearity`` catches it with DNL -1 at
       code 127 in every sample (``doc/core_study/linearity.md`` section 4).
   * - R3
     - ``.noise`` at CLK high sits at the metastable point (4.7 LSB rms, no
       meaning), and a transient probit fit only measures the bandwidth of
       injected noise and does not repeat.
     - serious
     - ``.noise`` with the bias frozen at mid-integration, a trnoise probit
       fit as cross-check, and a gating figure that repeats for a fixed seed.
     - ``benches/noise.sp`` holds ``x``, ``y``, ``left`` and ``right`` at
       their mid-integration voltages and runs ``.noise`` there; the row
       judges ``noise_lsb`` from that figure, which repeats. A trnoise source
       of the same density then drives 400 decisions, and the probit fit
       ``noise_mv`` is compared with ``noise_op_mv`` at tt_1v80_27c in
       ``tests/test_noise_bench.py`` (within 30 %). Figures by corner in
       ``doc/comparator_study/results.md``.
   * - R4
     - Evaluating while CLK is high with the DAC switching on the rising
       edge leaves nanoseconds of settling before the decision.
     - serious
     - CLK is the inverse of the register clock, so the DAC has half a
       period (5 us).
     - ``benches/sar_logic.spice`` changes the word on the rising edge of
       its clock and drives CLK as its inverse; ``tests/test_sar_logic.py``
       converts fixed inputs in both modes with a behavioural comparator.
       ``settle`` holds the row on the extracted core at every corner
       (30 ns at most, ss_1v62_m40c; 15 ns on the schematic) with the final
       value taken after a 50 us hold (``doc/core_study/results.md``
       section 6), and ``tests/test_settle_bench.py`` fails a DAC with a
       1.5 us time constant. ``carry`` converts either side of the
       127/128 transition in CI at both linearity corners and gives the
       predicted codes (``carry_error_lsb`` 0, clean-clone CI run of commit
       faacc45).
   * - R5
     - Transistor-level ramps, a 64-point FFT and both-mode energy runs at
       four corners take hours against a 60-minute CI.
     - serious
     - One conversion per corner in CI, short forms of ``fft`` and
       ``energy``, full forms outside CI, ``minutes`` set from measured times.
     - Partly. The allocation of section 9 of the plan is replaced by
       costs measured on the extracted ``sar_core`` (section 2 below,
       ``doc/core_study/costs.md``). On the extracted core one conversion
       takes 136 CPU-s at tt_1v80_27c and 183 at ss_1v62_m40c with KLU
       (12 on the schematic), the operating point with 15 small-signal
       solves of the linearity weights 50 and 61 (2.6 and 2.2), and one
       offset run of the RC comparator 2.1 to 2.9 with the interpolating
       search (5.1 to 6.5 with the bisection before it, on the same 160
       samples). What CI runs now, ``carry`` included and ``fft`` left out,
       comes to about 4,230 s of runs in the spec group and 700 s of offset
       runs on one core in the faults group, against the plan's 6,000
       CPU-s for everything: section 2 gives each line and the form it
       takes. The full forms run outside CI: ``make carry`` (the carries
       into 64 and 192, with the small-signal weights beside the read),
       ``make fft`` (64 points a corner, 1 h 41 min on eight cores) and
       ``make energy`` (16 codes a corner, about 20 minutes on four). The
       CI wall time of each change is measured on a clean clone pinned to
       two cores; the run of this change is in section 2.
   * - R6
     - An NMOS-only top-plate reset lets ``top`` reach 2.43 V at
       ss_1v62_m40c on a full-scale VIN step and fall below VSS on a falling
       one.
     - serious
     - CMOS reset with half-size dummies on both devices, sized against the
       VIN gates.
     - Partly. ``top_reset`` is drawn as a CMOS gate with half-size dummies
       and signed off alone (drc, lvs, pex). No reset that can be drawn
       follows the VIN gates, so the step is mended in the sequence (T4):
       with the reset period the ``track`` bench keeps ``top`` below VDD in
       every case on the schematic core. ``top`` falls 0.416 V below VSS at
       ss_1v62_m40c when SAMPLE falls on the schematic (T4), but 0.018 V on
       the extracted core, where every ``track`` row is met
       (``doc/core_study/results.md`` section 6).
   * - R7
     - A transmission gate is weakest just above VCM, not at full scale, so a
       full-scale tracking step hides a 2.1 LSB error at 0.88 V.
     - serious
     - VIN gates sized at 0.80 V to 0.95 V at ss_1v62_m40c.
     - Partly. The gate of ``bp_switch`` (N 20/0.15, P 32/0.35) peaks at
       699 kohm for VIN of 0.95 V. On the 4 um unit the worst step, from VSS
       into 0.96 V, left 0.009 LSB of sampled error at ss_1v62_m40c, and on
       the 2 um unit every case is below 0.0001 LSB (``doc/switch_study``,
       tables 1 and 2). The ``track`` bench runs from each rail's last word
       into 0.80 V, 0.875 V and 0.95 V and leaves at most 0.0064 LSB at
       ss_1v62_m40c and 0.011 LSB at ff_1v98_125c on the schematic core
       (``signoff sim signoff/sar_core.toml track --schematic``); the
       extracted core waits for its layout.
   * - R8
     - Signoff runs only benches that a row names, so ``energy2b`` and
       ``carry`` would never run.
     - serious
     - Project rows for ``energy2b``, ``carry`` and ``track``.
     - The rows are written in ``signoff/sar_core.toml``. Each fails as
       having no bench yet and stands in ``signoff/pending``.
   * - R9
     - Short-channel PMOS devices leak 135 to 206 nA per um at
       ff_1v98_125c, so weight-scaled widths leak 9.4 uA in the MSB test
       state.
     - serious
     - L of at least 0.35 um on every PMOS that can be off with VREF or VDD
       across it, widths set by settling.
     - Partly. Every PMOS of the comparator is a ``pfet_pair`` finger of
       L = 0.5 um, every PMOS of ``bp_switch`` has L = 0.35 um and those of
       ``top_reset`` L = 0.35 um (inverter) or 1.0 um, and signoff's lvs
       compares the sizes. All sixteen switches and the reset leak at most
       80 nA in any held state at ff_1v98_125c (``doc/switch_study``,
       table 4). On the extracted core the ``current`` bench gives a held
       leakage of 0.0167 uA and an average of 0.193 uA at ff_1v98_125c
       (``doc/core_study/results.md`` section 6).
   * - M1
     - capm.2a was taken as the pitch rule, but capm.11 (1.34 um from a MiM
       cap to unrelated metal3) sets it.
     - minor
     - Clearance of 1.34 um on each side of the plate. With the 4 um unit the
       pitch was 7.88 um; the 2 um unit chosen by ``sizing/unit_cap.py`` gives
       5.88 um across and 7.48 um between rows, whose channel holds the
       bottom-plate tracks under the shield.
     - ``cdac`` passes signoff's drc (Magic's full rules and the kit's
       KLayout deck), and the tiler tests build five arrays DRC-clean.
   * - M2
     - Parasitics lower the split saving to about 37.0 %, at the stretch
       limit.
     - minor
     - The limit stays. An unmet figure is recorded as unmet.
     - Open. ``energy`` bench (``becktile:stretch:energy_saving``).
   * - M3
     - In conventional mode a sub dummy left out of the MSB group loses
       code 127.
     - minor
     - The sub dummy switches with the SUB group in conventional mode.
     - ``benches/sar_logic.spice`` drives SUBD with the SUB group in
       conventional mode, and ``tests/test_sar_logic.py`` converts codes
       0, 1, 99, 127, 128, 170, 254 and 255 in both modes with a
       behavioural array and comparator, each to its own code.
   * - M4
     - The top net must drop through via3 to the comparator over top-net
       metal3, so a plain shield rule fails a clean layout.
     - minor
     - One named exit cell, exempted and tested.
     - The tiler draws the only exit of the top net as the cell
       ``cdac_exit``, and ``checks/shield.py`` (in ``make check-layout``)
       exempts that cell by name. ``tests/test_shield_check.py`` passes the
       exit in its cell and fails the same via drawn flat or elsewhere.
   * - M5
     - Settling or comparator memory at the 127/128 transition is invisible
       to a loop that uses only weights.
     - minor
     - The ``carry`` row.
     - Done. ``carry`` predicts the transition into 128 from the group
       capacitances read from the extracted core and converts 0.5 LSB
       either side of it at transistor level at ss_1v62_m40c and
       ss_1v62_125c, in CI (``carry_error_lsb`` 0 at both, clean-clone CI
       run of commit faacc45); ``make carry`` adds the carries into 64 and
       192 (``doc/core_study/carry.md``).
   * - S1
     - Off top-plate reset devices leak from ``top`` for a whole conversion
       when VIN is at a rail, and no row measured it. A 2 um/0.15 um PMOS
       with 1 um/0.15 um NMOS loses 580 fC in the MSB period at
       ff_1v98_125c (8.5 LSB), because the plan's length rule does not
       reach a device with only VREF/2 across it. At L = 0.25 um and above
       every candidate stays under 0.16 LSB over 80 us at every corner.
     - serious
     - Row ``hold_droop``: with VIN at either rail, at most 0.25 LSB lost
       from ``top`` over a whole conversion, at every corner. Both reset
       devices get L of at least 0.25 um. The study proposes N 4/0.5 with
       P 2/0.5 (31 kohm at ss_1v62_m40c, 0.12 LSB over 80 us at
       ff_1v98_125c).
     - Partly. ``top_reset`` is drawn at N 4/1.0 with P 2/1.0, because on
       the 4 um unit the proposed 0.5 um length drooped 0.109 LSB over 80 us
       at ff_1v98_125c and 1.0 um 0.053 LSB. On the 2 um unit the same
       leakage gives 0.162 LSB there and 0.206 LSB at the crossing
       ff_1v62_125c, inside the row's 0.25 LSB but over the design target of
       0.1 LSB (``doc/switch_study``, table 5). The ``hold`` bench on the
       schematic core gives 0.175 LSB at ff_1v98_125c and 0.090 LSB at
       ss_1v62_125c, with VIN at VREF the worse case
       (``signoff sim signoff/sar_core.toml hold --schematic``). On the
       extracted core the row holds at every corner: 0.109 LSB at
       ff_1v98_125c and 0.087 LSB at ss_1v62_125c
       (``doc/core_study/results.md`` section 6).
       First figures from ``doc/review_study`` (``gen_leak.sh``,
       ``gen_cand.sh``, ``gen_ron.sh``, results in its ``results.md``).
   * - S2
     - A register that keeps the old word while tracking drives ``top``
       past a rail when SAMPLE falls (2.28 V and -0.65 V at ss_1v62_m40c
       with a 10 % top parasitic). The off reset devices then conduct, and
       the later MSB test word leaves errors of 2 to 112 LSB over the
       corners. Sizing the reset switch cannot cure it.
     - serious
     - MAIN all low and SUB all high are set while SAMPLE is high, settled
       before SAMPLE falls. Rows ``rail_alternation_shift`` and
       ``rail_alternation_excursion`` convert VIN at VREF and 0 in turn.
     - Partly. ``benches/sar_logic.spice`` sets the midscale word at the
       edge that starts the reset period, two periods before SAMPLE falls,
       and ``tests/test_sar_logic.py`` checks the word from that edge until
       the MSB test. The ``alternate`` bench converts inputs 2.5 LSB inside
       each rail after both last words: no code shifts at any corner on the
       schematic core, where ``top`` goes 0.410 V below VSS at ss_1v62_m40c
       when SAMPLE falls (T4). On the extracted core no code shifts and
       ``top`` goes at most 0.0047 V below VSS, so both rows are met
       (``doc/core_study/results.md`` section 6). First
       figures from ``doc/review_study`` (``gen_case2.sh``, results in its
       ``results.md``).
   * - S3
     - A behavioural loop that knows only bit weights and comparator noise
       can pass the ENOB row while a transistor-level core misses it. The
       locked row asks for an FFT at transistor level, and the plan's
       gating form in CI was behavioural. This case was read from the plan
       and not simulated.
     - serious
     - ``fft.enob`` comes only from transistor-level conversions at each
       corner. The behavioural short form prints ``enob_model``.
     - Open. ``fft`` bench (``becktile:stretch:enob``).
   * - C1
     - The NAND SR latch loads ``left`` and ``right`` unequally according to
       the previous decision (about 8 fF more on the side whose NMOS is on).
       At tt_1v80_27c the comparator as first written repeated its previous
       answer for inputs up to +32.9 mV and -30.6 mV.
     - serious
     - Two inverter stages of pair cells between the latch nodes and the SR
       latch. The flip point is then within 1 uV of zero after either
       decision at tt_1v80_27c, ss_1v62_m40c and ff_1v98_125c.
     - ``doc/comparator_study`` (``flip.py``, the first circuit kept as
       ``comparator_as_briefed.spice``, results in its ``results.txt``),
       without mismatch. Over mismatch the ``comparator`` bench prints
       ``memory_mv``, the difference of the flip points after a high and
       after a low decision, and the project row ``comparator_memory`` holds
       it under 1 mV for 40 samples at every corner (0.12 mV at most on the
       extracted comparator). ``carry`` covers the 127/128 transition in
       CI.
   * - T1
     - A grid that holds the units can still break the centroid limit. The
       weights {32 16 8 4 2 1 1} twice were placed on the 11 x 12 grid that
       ``grid`` chose, with bit 12 at 1.118 pitch from the centre, and
       ``cc_array`` refused them.
     - serious
     - ``grid`` keeps only shapes whose placement meets the limit, growing
       a column or a row at a time up to 64 x 64, and otherwise fails
       naming the bit and its distance. That vector now gets 11 x 13.
     - ``tests/tcl/place.test`` (place-5.1 to place-5.8: that vector,
       seven unequal vectors in both orders, a vector past the size limit
       and one no grid can place), and ``tests/test_cc_array.py``, which
       builds that vector DRC-clean with every unit on its net.
   * - T2
     - Bottom-plate tracks ran under the unshielded stub necks. On ``cdac``
       as built at commit 571ce45, ``checks/shield.py`` found 214 pieces of
       metal2 (77.62 um2) and 32 of metal1 (3.07 um2) of other nets under
       the necks.
     - minor
     - Tracks only in the slots that clear every neck, and jogs that would
       cross the left neck run in the column gap. The shield check proves
       that every top-net metal4 beyond the necks and the exit cell lies
       over the VSS shield with 0.30 um of margin, that the necks are the
       same on every unit and that nothing of another net lies under them.
     - ``make check-layout`` on the built ``cdac`` (256 plates with
       identical necks), ``tests/test_shield_check.py`` and the fault
       ``shield_removed``. The per-unit capacitance to ``top`` spread
       from -0.09 % to +0.63 % after the change against -0.07 % to
       +0.61 % before, so the necks carried little of it
       (``doc/cdac_study/results.md``).
   * - T3
     - The channel's track order gave the extracted comparator a routing
       offset. ``clk`` ran beside ``left`` and ``y`` (9.98 fF to ``left``
       against 0.68 fF to ``right``, 6.86 fF to ``y`` against 0.78 fF to
       ``x``), and the extracted comparator measured +11.1 mV mean and
       23.3 mV for ``|mean| + 3 sigma`` at tt_1v80_27c.
     - serious
     - Each row is its own mirror image about the input pair's axis, and
       ``becktile::mirror_levels`` and ``becktile::mirror_channel`` route
       the matched pairs mirror-symmetric: a pair whose nets keep to their
       own sides shares one level, a pair that crosses the axis changes
       level there, single nets and clocks run from ring side to ring side
       with a supply level beside each clock, and each riser has its mirror
       image. A clock buffer of kit devices inside the comparator drives the
       tail and the precharge. The input pair grew to four fingers a side
       (``ABBABAAB``) from the sizing.
     - ``make check-layout`` runs ``checks/coupling.py`` on the extracted
       comparator (``tests/test_coupling_check.py`` tests the check);
       ``clk_i`` to ``left`` and ``right`` is now 1.032 fF and 0.999 fF.
       On the RC-extracted comparator the row ``offset`` holds at every
       corner with 9.2 mV at most and -0.4 mV mean, and the memory is
       0.02 mV at most (``signoff sim signoff/sar_core.toml comparator
       --samples 40``, ``doc/comparator_study/results.md``). The fault
       ``input_half_width`` must fail it (+72.4 mV at tt_1v80_27c).
   * - T4
     - A full-scale VIN step between samples drives ``top`` past a rail:
       the switch study measured 0.56 V above VDD and 0.51 V below VSS at
       ss_1v62_m40c, because the VIN gates move the plates within
       nanoseconds and no reset that can be drawn follows them.
     - serious
     - A reset period with the midscale word before tracking, or VIN gates
       that turn on slowly, chosen by the acquisition study.
     - Partly. The register holds a reset period (``benches/sar_logic.py``,
       order tested in ``tests/test_sar_logic.py``). The acquisition study
       (``doc/core_study/acquisition.md``, schematic core) keeps the reset
       period: without it ``top`` went 0.71 V above VDD and 0.66 V below VSS
       at ss_1v62_m40c, and with VIN gates slowed by 0.42/8 devices still
       0.61 V above VDD. With it ``top`` stays below VDD in every case, for
       about 63.5 C0 VREF^2 of reference energy a conversion. A second
       excursion remains when SAMPLE falls: the VSS devices pull the MAIN
       groups down faster than the VREF devices hold the SUB groups, and
       ``top`` reaches 0.416 V below VSS at ss_1v62_m40c (``track``) and
       0.410 V in ``alternate``. A weaker VSS device reduces it on the
       schematic (0.112 V with 0.42/0.5). ``bp_switch`` is not redrawn: on
       the extracted core ``top`` falls at most 0.018 V below VSS
       (``track``) and 0.0047 V (``alternate``), and the rows are met; the
       cause of the difference from the schematic is not studied
       (``doc/core_study/results.md`` section 6).
   * - T5
     - ``bp_switch`` did not match its schematic alone: no label named its
       n-well and p-substrate.
     - minor
     - A p-well under the NMOS devices labelled VSS; the n-well labelled
       VDD.
     - Signoff's lvs of ``bp_switch`` alone, with VDD and VSS joined.
   * - W1
     - Weights stepped on a floating ``top`` average the non-linear charge
       of the reset, the comparator gate and the junctions over swings of up
       to 0.34 V and put 0.15 LSB of false DNL at the major carry of an
       ideal array.
     - serious
     - Weights measured with ``top`` held at VCM, transitions in closed
       form, and a test on an ideal array.
     - Done. ``linearity`` takes each group's capacitance to ``top`` from the
       extracted core with the sample's mismatch, which is what the held top
       plate's response measures; ``doc/core_study/weights_check.py`` runs
       that response (15 AC solves with ``top`` held at VCM) on the same
       sample and agrees within 5e-6 a group and 0.00009 LSB of DNL. On the
       ideal array the response gives DNL of 0.00007 LSB at ss_1v62_m40c
       (``linearity.md`` section 2); ``tests/test_linearity_bench.py`` holds
       the hand cases.
   * - W2
     - The linearity row and its fault re-run did not fit the CI time.
     - serious
     - A CI allocation in CPU-seconds per bench and fault, replaced by
       measured costs.
     - Partly. Measured on the extracted core (section 2): the held top
       plate's response costs 20 to 60 CPU-s a sample, so ``linearity``
       reads the same capacitances in 3.5 CPU-s a sample, and its 80
       samples and their repeat under ``msb_unit_removed`` take about 560
       CPU-s against 1,600 allocated. ``carry`` reads the same
       capacitances in place of its small-signal solves and runs in CI
       (about 250 to 290 s a corner); the room came from the offset
       search (section 2).
   * - W3
     - Whole conversions in every core bench exceed the CI budget.
     - serious
     - Whole conversions only where a row needs a converted code, each
       started from a last word set by sources.
     - Partly. On the extracted core ``current`` converts once a corner
       and ``alternate`` four times, each from a last word that sources
       hold until the register takes over in its reset period; ``track``,
       ``hold`` and ``settle`` drive the word by sources and convert
       nothing. ``alternate`` alone takes 1,961 CPU-s at its four corners
       (``doc/core_study/costs.md``). A form that gave the register its
       first five decisions was tried and left out, because the skipped
       strobes changed the code (``costs.md``). ``carry`` converts twice a
       corner from source-set words in CI. ``energy``
       converts nothing: sources drive the words of chosen codes with the
       comparator clock held (about 25 CPU-s a cycle against 136 for a
       conversion), one code in both modes a corner in CI and 16 codes in
       ``make energy``. ``fft`` needs whole conversions with their history,
       64 a corner in eight runs that each start from a full conversion of
       the sample before them, and does not fit CI at any point count
       (72 conversions, about 10,000 to 11,000 CPU-s a corner in make fft); it runs in ``make fft``
       (``doc/core_study/conversion_study.md`` section 1.3).
   * - W4
     - The reset period costs reference energy that the energy model left
       out, about 63.5 C0 VREF^2 a conversion in split mode.
     - serious
     - The model and the bench step through the whole cycle, and the
       acquisition study weighs the reset period against slowed VIN gates.
     - Done; the row it bears on is unmet. The acquisition study measures
       the reference energy of the reset period on the schematic core: 85.4,
       65.1 and 39.9 C0 VREF^2 for codes 85, 128 and 170 converted after
       themselves at ss_1v62_m40c, against 85, 63 and 42 SUB units returned
       to VREF. ``sizing/energy.py`` steps through the whole cycle (64 and
       63.5 C0 VREF^2 of reset period, 27.39 % saved on an ideal array,
       ``tests/test_energy_bench.py``); ``energy`` runs the cycle at
       transistor level on the extracted core with the acquisition printed
       apart, beside a charge solve over the extracted capacitances for all
       256 codes. ``make energy`` (16 codes a corner): 25.88, 26.18, 25.46
       and 24.22 % saved at tt_1v80_27c, ss_1v62_m40c, ss_1v62_125c and
       ff_1v98_125c, the solve 25.30 to 25.49 %, split acquisition 3.07 to
       3.73 pJ of 9.95 to 12.79 pJ a conversion
       (``doc/core_study/energy.md``, ``conversion_study.md`` section 2).
       The stretch row's 37 % is out of reach with the reset period and
       stays in ``signoff/pending`` (``becktile:stretch:energy_saving``).
   * - W5
     - A deck that probes nets not labelled in the top cell voids every run
       under a layout fault.
     - serious
     - The decks probe only labelled nets, and the top cell labels ``top``
       and the 16 bottom-plate nets.
     - Done for the benches that exist. ``layout/sar_core.tcl`` labels
       ``top`` on the route's metal4 and ``bot_main6`` to ``bot_subd`` on
       the channel's tracks in the top cell, and the shield check finds all
       17 labels on the built core (``tests/test_core_layout.py``).
       ``track``, ``hold``, ``alternate`` and ``carry`` probe only ``top``
       inside the core, and ``linearity`` finds each group's capacitors by
       the labelled names of the 16 bottom-plate nets and ``top`` (and their
       extracted pieces, NET__*), so it ran on the faulted layout of
       ``msb_unit_removed``.

2 CI allocation, measured
=========================

The plan's allocation (section 9) set 6,000 CPU-seconds, 50 minutes on two
cores. The table gives each line's measured cost on the extracted core,
from ``doc/core_study/costs.md`` (runs of one deck on one core) and the
clean-clone CI runs named. A part of later work is estimated from the
measured cost of its form and marked so.

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 18 38

   * - part
     - runs
     - plan, CPU-s
     - measured, CPU-s
     - form and note
   * - build, own tests, own layout checks
     -
     - 400
     - about 250 (130 s wall)
     - as before; the core's shield, ring and coupling checks add 13 s
   * - lock, drc, lvs, pex (eight cells)
     -
     - 300
     - see the CI run below
     - ``sar_core`` extracts with RC in Magic
   * - comparator offset and memory, RC
     - 160
     - 1,000
     - 396 (906 with the bisection, on the same samples); 400 s of runs
       in the CI run of faacc45
     - the decision-time run left out of CI (``timing=1`` outside it),
       ``noopiter``; the search interpolates its next input on the latch
       margins and alters its sources without reloading the circuit, 6 to
       9 trials a run against 16 transients (``costs.md``)
   * - ``input_half_width`` (offset again)
     - 160
     - 1,000
     - 683 (1,042 with the bisection, on the same samples); 700 s on one
       core in the CI run of faacc45
     - as the line above, 8 to 14 trials a run for the fault's 46 mV to
       100 mV; signoff gives each of the five faults one of the two cores,
       so this rerun sets the length of the faults group
   * - noise, energy2b
     - 5
     - 150
     - about 150 and 5
     - ``noise_lsb`` comes from the frozen-bias figure at every corner as
       before; the trnoise cross-check (160 CPU-s a corner) runs only with
       ``cross_check=1``, outside CI
   * - layout faults (three builds and checks)
     - 3
     - 150
     - see the CI run below
     - each build now lays out ``sar_core`` too
   * - linearity, 2 corners x 40 samples
     - 80
     - 800
     - about 280 (3.5 a sample)
     - the capacitances read from the extracted core with mismatch; the
       held top plate's response (20 to 60 a sample) checks them outside CI
   * - ``msb_unit_removed``
     - 80
     - 800
     - about 280 and a build
     - runs beside ``input_half_width``, one core each
   * - settle, current, track, hold, alternate on the extracted core
     - 18
     - 1,100 with carry
     - 3,277: settle 85, current 643, hold 118, track 470 (two corners),
       alternate 1,961
     - overruns three times; KLU, 500 ns steps in ``settle`` and 1 us in
       ``hold``; ``alternate`` keeps four whole conversions a corner
   * - carry
     - 2
     - in the line above
     - 553 s of runs in the CI run of faacc45 (289 at ss_1v62_m40c, 264 at
       ss_1v62_125c)
     - in CI: the level from the read capacitances and two conversions a
       corner; ``make carry`` runs the carries into 64 and 192 with the
       small-signal weights beside the read
   * - energy CI form
     - 4
     - 200
     - about 50 a corner (two clock-held cycles, the capacitance read and
       the solve: 49 at tt_1v80_27c), about 200 in all
     - one code (85) in both modes a corner; ``make energy`` runs 16
   * - fft CI form
     -
     - 100
     - 140 to 155 a conversion with eight runs on the machine; 72
       conversions a corner, about 10,000 to 11,000
     - none fits; ``make fft`` outside CI, and the behavioural short form
       ``fft_model`` (about 4 a corner) runs in CI with its own row
   * - total of what CI runs now
     -
     - 6,000 for everything
     - 4,232 s of runs in the spec group and 729 s of faults, CI run of
       faacc45
     - with ``carry``, the energy form and ``fft_model``; the FFT left out

The phases of the clean-clone CI runs of commits 936cf41 and d1ea515 are in
``doc/core_study/costs.md``: spec group 2,162 s and 2,465 s on two cores,
and the faults group 1,412 s at d1ea515, set by the offset row's rerun under
``input_half_width`` on one core. The run of d1ea515 took 3,992 s with other
runs on the machine, over the 60-minute limit. Commit ee3934a, with
``linearity`` and its fault, five fine offset trials and the noise
cross-check on request, took 3,141 s alone on the machine (spec group
2,025 s, faults group 1,024 s): inside the 60-minute limit and over the
50-minute target. Commit 0b8edf5, which adds the short form of ``energy``
and ``fft_model``, took 3,026 s the same way (spec group 1,968 s, faults
group 973 s; ``energy`` 41 to 47 s a corner): inside the 60-minute limit
and a little over the 50-minute target.

Commit faacc45 brings ``carry`` into CI and makes the room for it with the
interpolating offset search. The clean-clone run of commit 3ce4287 on this
machine took 3,159 s (spec group 2,011 s, faults group 1,054 s, with
single-thread study runs on other cores for part of it). Commit faacc45,
with nothing else on the machine, exited 0 with SIGNOFF PASS (every row of
the spec group met, ``carry`` at both corners, the five faults caught) in
2,960 s: the own build and tests 90 s, lock to pex 24 s, the spec group
2,142 s and the faults group 729 s, inside the 50-minute target by 40 s.
The benches that did not change took up to 16 % longer in their run
folders than in the run of 3ce4287 (``current`` 531 against 474 s,
``alternate`` 1,673 against 1,599 s, ``noise`` and ``hold`` the same), so
the machine's pace moves the total by more than the margin
(``doc/core_study/costs.md``).
