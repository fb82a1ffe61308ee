=====================================
Design Review of the Baseband VGA
=====================================

1 Scope
=======

The design review of the VGA's architecture raised ten findings before any
design work, and each changed the plan. A review of the architecture's
revision, made after the first five cells were drawn, raised five more, and
the reviews of the first whole block and of the third revision nine more. This
document tracks how the project covers each of them, and records the cases of
a second review of the plan and of the crossed corners. A finding is covered
only where the named test or run exists and passes. Where the part that will
cover it is not built yet, the finding is open and the part stands in
``signoff/pending``.

2 Findings
==========

The table below lists the ten findings of the design review with the test or
run that covers each and its status.

======  ==========================================  ==============================================  ======================================
Number  Finding                                     Test or run                                     Status
======  ==========================================  ==============================================  ======================================
2.1     FGU tail has no headroom                    the rows fgu_tail_margin and fgu_input_margin   covered at the five corners and at
                                                    on fgu_op, and ``tests/test_fgu_sizes.py``      ss_lowrc_hot after extraction, with VB
                                                                                                    from the replica
2.2     The window search can take the rising edge  ``test_rising_edge_is_not_the_window``,         covered for the unit by vgu_ac and for
                                                    ``test_only_rising_edge_fails``,                the block by the ac bench at the six
                                                    ``test_rising_line_alone_within_limit_fails``   corners after extraction, with
                                                    in ``tests/test_linearity.py``,                 vctrl_low at 0.97 to 1.16 V, above the
                                                    ``test_broken_run_fails`` (no falling window)   turn-on (Section 11.3 of the study)
                                                    in ``tests/test_vgu_ac.py``, and the ac
                                                    bench's vctrl_low
2.3     Ten times Rb cannot fail the enable time    the enable and vctrl_step benches with the      open: cell coupling, benches enable
                                                    bias_resistor_tenfold faults                    and vctrl_step
2.4     An opened MiM cannot fail the gain range    the mim_open_lvs and mim_open_range faults      mim_open_lvs caught by lvs of the
                                                                                                    coupling cell; mim_open_range caught:
                                                                                                    the cut layout gives gain_max 0.15 to
                                                                                                    2.60 dB against 5.7 dB at the six
                                                                                                    corners, and the cut schematic 1.40 to
                                                                                                    4.06 dB (Section 11.6 of the study)
2.5     The VCTRL window sits at the rail           ``test_committed_sizes_hold_at_ss_cold`` and    vctrl_high holds at the six corners
                                                    ``test_committed_sizes_hold_in_simulation`` in  (1.64 V at ff_hot); slope misses at
                                                    ``tests/test_sizes.py``, the rows               ss_cold (100.02 dB/V) and
                                                    vgu_vctrl_high and vgu_slope, and the block's   vctrl_high_mc over the mismatch
                                                    rows vctrl_high, vctrl_high_mc and slope        samples (up to 1.73 V), both in
                                                                                                    ``signoff/pending``
2.6     The unit error budget is twice too loose    the row vgu_gain_range, 0.75 dB over 15 dB,     covered: the chain's gain is twice the
                                                    and the chain against twice the unit            unit's plus a constant within 0.015 dB
                                                    (``doc/figures/ac_chain.py --unit-runs``)       over its window at the six corners,
                                                                                                    with errors 0.590 to 0.910 dB (Section
                                                                                                    11.4 of the study)
2.7     Tpc was bounded at the wrong corner         the rows seq_tpc (1 us or less) and             covered for the cells at every corner
                                                    seq_tpc_startup (1.3 times the start-up or      after extraction; the enable bench is
                                                    more) on the sequencer bench, and the enable    not built
                                                    bench at ss_hot and ss_cold
2.8     The area budget counted one capacitor       the per-cell area table of the layout build     open: the build prints each cell and
                                                    against its share of the item budget, and       vga against its share, and signoff
                                                    vga.area_um2 from signoff                       gives vga 28,824 um2 against the
                                                                                                    20,000 um2 stretch row; vgu, fgu and
                                                                                                    coupling are over theirs
2.9     The precharge timer does not reset          the rows seq_reset and seq_tpc_kept on the      covered for the cells at every corner
                                                    sequencer bench, the fault delay_reset_gone,    after extraction, the fault caught;
                                                    and the enable case after a 100 ns EN-low       the enable bench is not built
                                                    pulse
2.10    The bandwidth row sampled too few settings  bw_min_mhz of vgu_ac and of the ac bench on     covered: the ac bench sweeps every 10
                                                    the 10 mV grid, and                             mV step inside the window, 712 MHz or
                                                    ``tests/test_bandwidth.py``                     more at the six corners; a 5 mV,
                                                                                                    40-point check at ss_cold gave 821.7
                                                                                                    against 819.6 MHz
======  ==========================================  ==============================================  ======================================

The unit's own rows run on the extracted vgu cell at the five corners
(``make signoff`` at commit fdaad11). The table below gives the worst corner
of each. The 10 mV grid was checked once against a 5 mV grid with 40 points
per decade on the extracted cell at ss_cold, which gave the same window and a
lowest bandwidth of 1342 MHz against 1352 MHz, a difference that comes from
the interpolation between frequency points. That check was a copy of the
ss_cold deck of the same run with the denser grids, run in ngspice by hand,
and no make target repeats it.

==============  ================  =========  =======
Row             Limit             Worst      Corner
==============  ================  =========  =======
vgu_gain_range  15 dB or more     20.05 dB   ss_hot
vgu_vctrl_high  1.65 V or less    1.64 V     ff_hot
vgu_slope       100 dB/V or less  51.3 dB/V  ss_cold
vgu_bandwidth   1000 MHz or more  1023 MHz   ss_hot
==============  ================  =========  =======

The window top at ff_hot and the bandwidth at ss_hot hold with 10 mV and
23 MHz to spare, so both are thin. The two are traded against each other by
the follower width (Section 3.5 of the sizing study).

The layout build prints the area of each cell against its share of the item
budget of architecture section 4.4 (``make layout`` at commit 8f069b0). The
vgu cell takes 956 um² against 750 um², and the coupling cell 2032 um²
against 1100 um², of which the 1 pF MiM pair alone takes 1573 um². The plan to
lay the capacitors over the transistors does not hold as drawn here: rule
capm.10 of the kit's older KLayout deck allows no edge of nwell, diffusion,
tap, poly, li or met1 under a MiM plate, so only met2 may run under it. The
deck that signoff runs and Magic's rules do not check capm.10, so the
project's own check (``make check-mim``) runs it on every built layout and
stands in the row ``vga:drc:capm.10`` of ``signoff/pending``, whose reason
starts with 'tool:'.

The fault mim_open_lvs (``tests/faults/mim_open_lvs.patch``) cuts the met4
strap of one top-plate unit of OUTP in the coupling cell, and the lvs of
``make signoff`` at commit 8f069b0 fails on it with the unit's top plate on a
net of its own. The cut layout still passes drc and extracts to a netlist, and
signoff simulates it: a trial entry with the same patch against the row
fgu_gain, added by hand for one run at commit dccde5d and not kept, ran
fgu_ac on the cut layout and found 9.19 dB at ss_hot against 9.45 dB. One
cut unit of the two on a side leaves that row passing, so the range fault
mim_open_range cuts a whole plate of C2 and is judged by the ac bench's row
gain_max (Section 11.6 of the study).

The FGU's tail margin is 114.8 mV or more and its input margin 75.2 mV or
more at the five corners and at ss_lowrc_hot after extraction (``signoff run``
at commit c80557b), with VB from the replica. The tail margin binds at
ff_cold and the input margin at ss_lowrc_hot, where slow devices run hot on a
tail 1.40 times typical (Section 5.1). ss_cold is not the tight corner of
this stack, because its PTAT tail runs at 0.72 times.

3 Cases of the Second Review
============================

A second review of the plan, made by reading the plan and the specification,
raised the two cases below. Each was checked with the shortest simulation or
calculation that shows it.

3.1 VBL from the PTAT Current
-----------------------------

VBL made as the PTAT current into a resistor is proportional to absolute
temperature, because the resistor's spread cancels. It would move from 1.25 V
at 27 C to 0.97 V at -40 C and 1.49 V at 85 C. The VGU of the committed sizes
was run with those values at ss_cold and ss_hot (Section 3.10 of the sizing
study, ``make study`` at commit fdaad11). At ss_cold with VBL = 0.97 V the
output common mode falls from 0.31 V to 0.12 V, the window narrows to 0.30 V
and the bandwidth falls to 0.64 GHz. At ss_hot with VBL = 1.49 V the window
moves up by 0.22 V and runs into the 1.8 V rail. The case holds for the
plan.

The rule for the bias cell is that VBL is a PTAT resistor drop plus a PNP
VBE, which is nearly flat near 1.25 V, and that the vgu_ac bench runs from the
real bias cell at all five corners. Since commit a6b9d60 the vgu_ac, fgu_op
and fgu_ac benches take VBL, their tail references and VB from the bias cell
and the replica, and every unit row holds at the six corners of
signoff/vga.toml and the five crossings. VBL then lies between 1.2495 and
1.2621 V, which raises the window's top by about 10 mV, and vgu_vctrl_high
reaches its limit of 1.65 V at ff_highrc_hot.

3.2 Source Resistance on VCTRL
------------------------------

VCTRL reaches the VGU gates only through the bias resistors Rb in normal
operation, but while PC is high the precharge switches connect the four
coupling capacitors straight to it. With Cc = 1 pF, Rb = 200 kOhm and a
100 kOhm source, the 4 pF load gives a time constant of 0.4 us during
precharge. The error left at release then decays with (Rb + 4 Rs) Cc = 0.6 us,
and 0.24 V of error needs 3.9 time constants (2.3 us) to fall to 5 mV, so the
enable time would exceed 2 us. The arithmetic holds, and the case stands for
the plan.

The port table of the datasheet must state the precharge load on VCTRL and the
largest source resistance it allows, and the enable and vctrl_step benches
must drive VCTRL through that resistance rather than from an ideal source.
The coupling cell and both benches are not built, so the rule stands in their
rows of ``signoff/pending``.

4 Review of the Revision
========================

The review of the architecture's revision raised five findings, numbered 3.1
to 3.5 in the design review. The table below lists each with the test or run
that covers it and its status.

======  ========================================  ====================================================  ====================================
Number  Finding                                   Test or run                                           Status
======  ========================================  ====================================================  ====================================
3.1     A VCTRL step settles with (Rb + 4 Rs) Cc  the vctrl_step and enable benches driving VCTRL       open: benches enable and vctrl_step,
                                                  through Rs at every corner                            whose rows in ``signoff/pending``
                                                                                                        carry the Rs rule. Section 10 of the
                                                                                                        study states how VCTRL must be
                                                                                                        driven, but names no largest source
                                                                                                        resistance
3.2     The range fault could not fail gain_max   the mim_open_range fault against gain_max, whose      covered: the limit is 5.7 dB, 2 dB
                                                  limit is 2 dB below the lowest corner's figure        below 7.77 dB at ff_cold, and
                                                                                                        mim_open_range fails it at every
                                                                                                        corner
3.3     A short EN-low pulse stops the bias but   the sequencer bench's ON, made from the discharged    covered for the cells after
        not the delay                             delay node; the row seq_restart on the                extraction (Section 6.3); the enable
                                                  sequencer_pulse bench with EN-low pulses of 2 to 50   bench is not built
                                                  ns; enable cases after EN-low pulses of 5, 20, 50
                                                  and 100 ns
3.4     The supply budget was not a sum of        the power bench at every corner and the bias_ptat     the bias_ptat bench prints the bias
        branches                                  bench's branch currents                               and replica branches at every corner
                                                                                                        (Section 6.4); the power bench is
                                                                                                        not built
3.5     The ring check passes a gap on a shared   ``test_gap_in_a_side_shared_with_the_tail_ring``,     covered for every built cell with a
        side                                      ``test_ring_joined_to_a_tap_grid_is_closed``, the     DiffPair or a PnpArray by ``make
                                                  inner and outer ring cases,                           check-rings``, the fault caught
                                                  ``test_pnp_gap_cut_in_the_ring_is_open`` in
                                                  ``tests/test_guard_rings.py``, and the fault
                                                  pnp_ring_gap
======  ========================================  ====================================================  ====================================

5 Cases of the Crossed Corners and the Checks
=============================================

The cases below were raised with the crossed corners and the repair of the
project's own layout checks. The table lists each with the test or run that
covers it.

==============================================  ====================================================  ====================================
Case                                            Test or run                                           Status
==============================================  ====================================================  ====================================
The FGU misses its input margin at              the first crossing run, on the cells and benches of   mended: 75.2 mV at commit c80557b;
ss_lowrc_hot (12.1 mV against 50 mV)            commit 9ddbf0c, found it, and the corner              CI runs every bench at that corner
                                                ss_lowrc_hot of ``signoff/vga.toml`` holds it
An open ring of a pair inside a closed ring     ``test_open_ring_inside_a_closed_one_is_open`` and    covered, with the rings in both
further out                                     ``test_closed_ring_inside_an_open_one_is_closed``     orders of the file
A gap in a side that a pair's ring shares with  ``test_gap_in_a_side_shared_with_the_tail_ring``      covered
an abutting ring
A built cell with a pair that check-rings does  ``test_manifest_missing_a_pair_fails`` and            covered; the build lists the cells
not check (fgu was left out)                    ``test_manifest_missing_a_cell_with_a_pair_fails``    and pairs, and fgu is checked
An edge of nwell, diffusion, tap, poly, li or   ``make check-mim``, ``tests/test_capm10.py`` and the  covered by the project's check; the
met1 under a MiM plate (capm.10)                fault mim_met1_under_plate                            tool: row stays in
                                                                                                      ``signoff/pending``
==============================================  ====================================================  ====================================

5.1 The Crossing That Failed a Unit
-----------------------------------

The specification's corners move the passives with the transistors. The
crossings run slow devices with low R and C and fast devices with high R and
C at -40 and 85 C, and sf and fs at 27 C with typical passives, on the
extracted units (``make crossings``; the first run was made with the same
corners on the cells and benches of commit 9ddbf0c, before the target
existed). One unit missed one of its own rows at one crossing. At ss_lowrc_hot the PTAT tails run 1.40 times typical, because
the res_high_po of the reference is low, and slow devices run hot, so the
FGU's follower needs a larger VGS and the input pair a larger VDSAT. With the
400 uA tail the input devices kept 12.1 mV of VDS above VDSAT, and the gain
fell to 6.46 dB against 9.45 dB at ss_hot. The FGU study did not hold the
crossing, so it chose that tail.

The study now screens and confirms ss_lowrc_hot beside the specification's
corners, and its rerun chose the same pair and loads with a 350 uA tail and a
29.99 kOhm set resistor (Section 6 of the sizing study). The extracted unit
keeps 75.2 mV of input margin and 9.00 dB of gain there, and every own row of
the three unit benches holds at all six crossings (Section 8 of the sizing
study). The corner ss_lowrc_hot is kept in ``signoff/vga.toml``, so CI holds
it from then on.

6 Cases of the Bias and Sequencer
=================================

The cases below were found while the bias and sequencer cells were designed
and laid out. The figures of Sections 6.1 and 6.2 come from operating points
and transients of single devices and of the first schematics, run with the
kit's models during the design and not kept in the repository. Those of
Sections 6.3 and 6.4 name their runs.

6.1 The pfet Threshold
----------------------

A pfet_01v8 of 0.5 um length or more has a threshold near 1.0 V at tt and
1.15 V at ss_cold, against 0.6 V at 0.15 um. A diode-connected pfet of the
mirror then needs 1.20 V at ss_cold for one mirror unit's 11 uA, and a
self-biased core that stacks that diode on a PNP's VBE of 0.85 V and an nfet
leaves the nfet in triode. The first core of this form ran that nfet at
44 mV of VDS against 119 mV of VDSAT at tt.
The core therefore drives both emitter branches from pfet current sources
and holds the emitters equal with an nfet-input amplifier whose inputs sit
at VBE. The amplifier's loads run at the mirror unit's current density, so
its output rests at the mirror's own gate voltage and adds no systematic
offset.

6.2 Start-Up
------------

The start-up pulls the mirror gate PG down until the amplifier's tail
carries current. A kick nfet of 0.42/1 um drove the tails to four times
their current for 20 ns, because the amplifier slews PG back with its 11 uA
tail into about 1 pF of mirror gates. The kick of 0.42/10 um holds the peak
to 1.8 times the final current at tt, 2.8 times at ss_cold and 1.4 times at
ff_hot on the schematic, settled within 1 % about 150 ns after ON rises. No
bench prints the peak. The block's precharge holds the coupling nodes during
that time, and the peak's effect on the supply and the enable time is left
to the power and enable benches.

6.3 Short EN-Low Pulses
-----------------------

ON, which cuts the bias, is the NAND of the inverted EN and the inverted
delay node, so the bias runs until the reset has pulled the delay node
through the first inverter's threshold. 50 ns after EN falls the node lies
within 0.002 % of VDD of VSS at every corner (row seq_reset). The table
below gives the share of the full Tpc that follows each EN-low pulse, from
``signoff run signoff/vga.toml`` on the extracted cells at commit 1998198. A
dash means the pulse left the bias running and PC fell
within a nanosecond of EN's rise.

==============  =====  =====  =====  =====  =====  =====  =====  =====
Corner          2 ns   5 ns   6 ns   7 ns   8 ns   10 ns  20 ns  50 ns
==============  =====  =====  =====  =====  =====  =====  =====  =====
tt              ``-``  ``-``  ``-``  0.60   0.70   0.84   0.99   1.00
ss_cold         ``-``  ``-``  ``-``  ``-``  0.74   0.87   1.00   1.00
ss_hot          ``-``  ``-``  ``-``  ``-``  0.51   0.68   0.97   1.00
ff_cold         ``-``  ``-``  0.68   0.79   0.86   0.94   1.00   1.00
ff_hot          ``-``  ``-``  0.46   0.59   0.69   0.83   0.99   1.00
ss_lowrc_hot    ``-``  ``-``  ``-``  ``-``  ``-``  0.67   0.97   1.00
==============  =====  =====  =====  =====  =====  =====  =====  =====

The least share after a pulse that cuts the bias is 0.46 of Tpc, 0.32 us at
ff_hot after 6 ns, against that corner's start-up of 0.20 us. The tail dips
only to 99 % of its current there, so the bias is barely cut. The row
seq_restart holds the least Tpc after a pulse whose tail dips below 90 % to
1.3 times the start-up, the rule of finding 2.7. Its least in the same run
is 1.74 times at ss_lowrc_hot after 10 ns. The delay node keeps discharging
for the rest of the pulse once it has passed the threshold, so no pulse was
found that cuts the bias and leaves almost no
precharge. Whether the block reaches gain within 2 us after such a restart
is left to the enable cases of the enable bench.

6.4 Supply Branches and Area
----------------------------

The bias_ptat bench prints the bias cell's and the replica's supply
currents. At tt they are 282.9 and 162.6 uA, against the budget's 240 uA for
the references, core and VBL and 150 uA for the replica (``signoff run
signoff/vga.toml`` at commit 1998198). The bias cell also feeds the
replica's 44 uA reference, which the budget does not list. At ss_lowrc_hot
they are 385.7 and 225.6 uA, and with four tails of 484.9 uA the sum is
2.55 mA against the 3 mA of the supply row, before the sequencer's
leakage. The power bench on the whole block will judge the sum.

The bias cell takes 2322 um2 and the sequencer 2133 um2 in signoff at
commit 1998198. With the replica's 1790 um2 that is 6245 um2 against the
6400 um2 that the item budget gives the three with the PNP array and the Tpc
resistor and capacitor, which leaves 155 um2 for their wiring in the block.
The bias cell's first layout took 3340 um2, and its rows were regrouped into
six with rings that share bands. The sequencer's ten-segment delay string
alone is 45.8 um tall, and the cell takes 2133 um2 against the 1500 um2 that
the budget gives the Tpc resistor and capacitor.

6.5 VB Under the Couplings' Load
--------------------------------

In the whole block the replica's VB also charges, through the precharge
switches, the four coupling capacitors on the FGU side, which the bias_ptat
bench leaves out. The schematic run of vga_enable at tt (commit debca7c,
and at ss_cold and ff_hot at commit 481a132) brings VB within 1 % of its final value 0.740 us after EN rises, with Tpc
0.735 us, and leaves the FGU gates 13.8 mV below VB when PC falls. At
ss_cold VB's start-up is 1.24 us against a Tpc of 0.766 us, and 50 ns after
release the VGU gates still lie 10.2 mV from VCTRL, against the 1 mV that
the budget allows at release. The row seq_tpc_startup measures the start-up
without this load, so its margin of 2.59 or more does not hold in the block,
where Tpc over VB's start-up is 0.99 at tt, 0.62 at ss_cold and 1.16 at
ff_hot. The enable bench on the extracted block must judge the gain that
this leaves, and the item stands in planned:bench_enable.

7 Review of the First Whole Block
=================================

The review of the first whole block raised findings 4.1 to 4.4, and the
review of the third revision findings 5.1 to 5.5. The table below lists each
with the test or run that covers it and its status.

======  ==========================================  ====================================================  ======================================
Number  Finding                                     Test or run                                           Status
======  ==========================================  ====================================================  ======================================
4.1     The block's operating points depend on the  the seed and nodeset of ``kabcellkit/block_op.py``    covered for the ac bench: no step
        solver's path                               with its log check (``tests/test_block_op.py``), and  stepped at the six corners and 40
                                                    ``tests/test_ac_bench.py``, which solves two points   samples, and both points agree within
                                                    of the ac bench at ff_cold again from the default     0.01 dB; the 0.78 dB of the finding at
                                                    guess                                                 ff_cold is the kit's ngbehavior=hsa,
                                                                                                          missing from the review's deck
                                                                                                          (Section 11.2 of the study)
4.2     The bias core's offset moves every current  rows bias_tail_mc, bias_vbl_mc, bias_tail1_spread to  covered: the core was redrawn with a
        and VBL                                     bias_tail4_spread and bias_vbl_spread over 40         common-centroid pair and long mirror
                                                    samples, and the ac bench's window top over its 40    units; tails spread 2.31 to 2.70 % and
                                                    samples (row vctrl_high_mc)                           VBL 7.71 mV on the extracted bias, and
                                                                                                          the window top 1.58 to 1.61 V (Section
                                                                                                          12 of the study)
4.3     VB settles after the precharge ends         rows tpc_over_vb_start, fgu_release and vgu_release   partly covered: the boost brings VB
                                                    of the vga_enable bench on the extracted vga at       within 5 mV 1.32 times Tpc or more
                                                    every corner                                          ahead of release; the release errors
                                                                                                          reach 6.70 mV (FGU) and 4.11 mV (VGU)
                                                                                                          and stand in signoff/pending (Section
                                                                                                          13 of the study)
4.4     The block misses the area row by 44 %       vga.area_um2 against the stretch row                  open: 54,590 um2 against 20,000 um2
                                                                                                          since the bias core was redrawn at
                                                                                                          13,118 um2 (Section 12.4 of the study)
5.1     A later release cannot cover VB's loaded    row tpc_over_vb_start at every corner, and bias_pd    covered: the boost runs only while PC
        start-up                                    with the boost drawn                                  is high and the bias is live; Tpc over
                                                                                                          VB's start-up is 1.32 or more and the
                                                                                                          power-down current 0.108 uA at most
                                                                                                          (Section 13 of the study)
5.2     A 20 ns EN-low pulse still cuts the bias    sequencer_pulse with pulses of 14 and 18 ns, the      covered: D is cleared before the cut
                                                    widths that just reach the cut at ff_hot and          reaches the bias, so every pulse that
                                                    ss_cold, and row seq_cut_kept                         cuts the bias leaves 0.9998 of Tpc or
                                                                                                          more (Section 13.1 of the study)
5.3     One seed can carry a wrong state into       ``test_tail_at_zero_fails``,                          covered: the check refused a stepped
        every step                                  ``test_vb_at_vss_fails`` and the bound cases in       seed with VB at 3.4 V and an Rb string
                                                    ``tests/test_block_op.py``; the seed from a start-up  near 170 V, and the transient seed
                                                    transient                                             passes every corner and sample
5.4     The CI budget did not fit                   the seconds of each ac run, printed to its log        covered for the ac bench: it sweeps
                                                                                                          frequency only inside its window and
                                                                                                          takes 33 to 37 core-s a corner run
                                                                                                          alone and 31 to 43 with eight runs
                                                                                                          side by side, against 45 s; the whole
                                                                                                          sign-off ran in 9 min 34 s on 8 cores
                                                                                                          (Section 11.3 of the study)
5.5     The mismatch targets equalled their rows    bias_ptat and fgu_op rows over 40 samples, and the    partly covered: every row holds over
                                                    offset budget of the study worked device by device    the samples, but the aims of 7 mV and
                                                                                                          2.3 % are missed by up to 10 % and 17
                                                                                                          % on the extracted bias; the tail aim
                                                                                                          needs a third diode unit per reference
                                                                                                          or longer unit tails (Section 12.3 of
                                                                                                          the study)
======  ==========================================  ====================================================  ======================================
