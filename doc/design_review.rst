.. ===========================================================================
.. design_review.rst  Design review of the release-one architecture
.. ===========================================================================

=============
Design Review
=============

1. Design
=========

Release one of the acf library holds eight scan-and-enable flip-flops for
SKY130 that are laid out in Magic to abut sky130_fd_sc_hd, characterised by the
project's ngspice runs and signed off by signoff. Its study measures which of
three topologies (recirculating enable mux, merged input stage, local clock
gate) spends the least energy per clock at 1.8 V inside the 24-bit counter of
a frequency-to-digital converter, and the counter block counter24 places and
routes every cell. The design under review is the release-one architecture.

2. Method
=========

The architecture was given, with the requirements of release one and nothing
else, to reviewers who had no part in writing it. They worked concrete cases
through it step by step, recomputed its budgets, and reported only faults that
they could show with a failing case. Eleven faults were reported. Every one
was accepted and is fixed in the architecture, and no requirement was eased.
The failing cases are given at more length in Design Review of the Release
One Architecture, Section 2.

3. Findings
===========

The findings are listed below with the fix now in the release-one
architecture (its section in parentheses) and the test or run that covers
each. Steps are those of the order of work in the release-one architecture,
Section 14. Finding 10 is covered from step 1, findings 1, 3, 5, 8 and 11
from step 2, and findings 7 and 9 from step 3 at the logic level. The other
tests and runs in the table are planned.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One scan cell at one corner has 144 constraint searches. Halving a 2 ns
       bracket down to 0.25 ps takes 13 transients plus a settled run, so a job
       takes 144 x 14 x 0.2 s = 403 s against the 120 s budgeted. The library
       would need about 90 core-minutes and CI 76 to 101 minutes.
     - high
     - Each search starts from its neighbouring grid point with a 50 ps
       bracket, takes secant steps to 0.5 ps and fails after 12 steps. One
       settled run serves each pair of slews. A job is budgeted at
       3 core-minutes and the CI budget is counted in core-minutes
       (Sections 5 and 12).
     - From step 2. Every characterisation job prints its wall time and
       transient count in CI. The tests search-pushout-closes,
       search-pushout-far-seed and search-twelve-steps feed the search known
       curves and count its steps, and search-thirteenth-step must fail.
       In the make lib run of step 2 on the 8-core machine, the jobs of
       acf_sedff_recirc_1 took 350 s (tt_025C_1v80, 2626 transients) and
       369 s (ss_100C_1v60, 2671 transients), about twice the 3
       core-minutes budgeted, and the review after step 4 set new methods
       and a budget for each kind of job (finding 20). Section 10 below
       recounts the time budget from CI after step 5a.
   * - 2
     - The e_high cross-check added only the CLK to Q arc and the load's
       C V\ :sup:`2`. For the kit's sdfxtp_1 the bench counts about 78 fJ a
       cycle and the estimate gave 35.7 fJ, so every correct cell would fail.
     - high
     - The estimate adds every Liberty energy of one cycle once, with the
       load charged on half the cycles (Section 11).
     - Planned for step 5. The e_high cross-check on the first acf cell, and
       a test in which the load counted on both edges must fail.
   * - 3
     - A setup search tries an offset shorter than the true setup. Q never
       switches, the clock-to-Q measure fails in ngspice and the job stopped.
       For DE falling (setup) and DE rising (hold) the correct result is that
       Q holds, so there is no push-out to find.
     - high
     - Every search deck also measures the stored bit and the largest
       excursion of Q. A missing clock-to-Q fails an offset only when the bit
       is wrong. Where Q must hold, an offset passes when the bit is right and
       Q stays within 10 % of its rail (Section 5).
     - From step 2. The tests judge-no-switch and judge-wrong-bit (Q never
       switches), judge-hold-within, judge-hold-past and judge-hold-high-rail
       (the DE legs in which Q must hold), cases-select-pin, and the arcs
       check of signoff on the setup and hold of DE.
   * - 4
     - Counter benches at a 40 ns period for 70 cycles would cost about
       14 minutes of one core each, 60 core-minutes for five. With the cell benches the
       sign-off step needed 48 minutes against the 20 budgeted.
     - high
     - Counter benches run at 10 ns with 16 clocks counting and 16 holding,
       one bench for each counter. Cell benches use 2 warm-up and 8 measured
       cycles, and the timing bench runs only for the kit's cells and one acf
       cross-check (Sections 9 and 12).
     - Planned for steps 5 and 7. CI prints the time of each bench from the
       signoff log, and the budget is recounted from those times.
   * - 5
     - A gated cell spends about 26 fJ on a clock with DE and SCE low and
       about 92 fJ with DE high and D equal to Q, because its core clock then
       runs. One CLK energy figure cannot fit both states.
     - medium
     - Every enable cell has two CLK internal-power entries, one with the
       enable false and one with it true. e_low is compared with the first
       (Section 5).
     - From step 2. The arcs check of signoff on the conditional CLK entries
       of acf_sedff_recirc_1 ("!DE&!SCE", "DE&!SCE" and "SCE"). Planned for
       step 5: the e_low cross-check on the gated cell.
   * - 6
     - The counter model added the whole energy of the clock driver, but
       e_high and e_low already hold the charge of each CLK pin. For the kit's
       sedfxtp_1 that counts 24 x 5.8 fJ = 138 fJ twice, 10 % to 16 % of
       e_count and most of the 15 % margin.
     - medium
     - The driver term holds only the driver's internal energy and the
       C V\ :sup:`2` of the clock wire (Section 9).
     - Planned for step 7. The counter model against the transistor-level
       counter, and a test in which the pin charge counted twice must fail.
   * - 7
     - The window closes and the sensor stops the oscillator. CLR then never
       passes its synchroniser, the bits keep the old count, and the next
       conversion reads the old count plus the new one. Power-up is the same
       case with every state unknown.
     - medium
     - CLK must run at least three cycles with CLR high and WINDOW low before
       a window opens, so the oscillator enable of the sensor includes CLR.
       The port description states that CLR does nothing with the oscillator
       stopped (Section 7).
     - From step 3, at the logic level. The counter testbench cases
       power_up (every flop unknown, CLR with the clock stopped, then the
       clear sequence) and clear_arbitrary (a counted and a scanned-in state
       cleared with the clock running), on block/counter24.v and on the
       routed netlist. Planned for step 7: the clear in the functional case
       of every transistor-level counter bench.
   * - 8
     - With SCE low, SCD only moves the gate of a mux leg that is off. In the
       kit's sedfxtp_1 its rise plus fall energy is 0.05 fJ to 0.08 fJ at tt
       and -0.29 fJ at ss, about the leakage over the same window, so a
       factor of 1.35 cannot be resolved.
     - medium
     - Each data pin's energy is taken in the state in which it drives the
       input stage, with the leakage over the same window subtracted. A
       figure that signoff still cannot resolve gets a 'tool:' row, and the
       project's energy test stands in (Section 5).
     - From step 2. The arcs check of signoff on the energy of every pin of
       acf_sedff_recirc_1, each taken in the state written in its when
       condition. Planned for step 5: the project's energy test for any pin
       under a 'tool:' row.
   * - 9
     - SCAN_EN reached every bit unsynchronised. A gated bit needs 0.13 ns of
       SCE setup and a recirc bit 0.28 ns, so SCAN_EN rising 0.2 ns before an
       edge makes bit 2 shift while bit 3 holds, and the old value of bit 2
       is lost from the chain.
     - low
     - SCAN_EN passes a two-stage synchroniser like WINDOW and CLR
       (Section 7).
     - From step 3, at the logic level. The counter testbench cases
       serial_read_before and serial_read_after shift held counts out
       through SCAN_OUT and compare them with the parallel read, on both
       netlists of counter24.
   * - 10
     - A poly contact drawn 0.155 um from a side edge brings npc to 0.055 um
       from the edge, and so 0.055 um from the edge-to-edge npc of a kit
       neighbour, where npc.2 needs 0.27 um. A plain npc strip added to a
       layout drawn without a rule also failed npc.2 against nearby contacts.
     - low
     - MASKHINTS_NPC over y = 0.975 um to 1.345 um, poly contacts inside that
       strip where possible, and every other npc at least 0.27 um from the
       strip and from the side edges (Section 3).
     - In place from step 1. The drc and abutment checks of signoff on
       acf_sedff_recirc_1 beside sky130_fd_sc_hd__sdfxtp_1 and
       sky130_fd_sc_hd__edfxtp_1 in every flip.
   * - 11
     - A rebuilt Liberty can move by up to 0.5 ps and still pass its rebuilt
       check, but char/verilog.tcl then writes the new value into the specify
       block, and the Verilog has no tolerance in its rebuilt check.
     - low
     - The characteriser is bit-reproducible (fixed decks and options, one
       thread, no seed from the clock), so the rebuilt Liberty and Verilog
       equal the committed ones (Section 5).
     - From step 2. The test job-sample-repeatable runs a sample of the
       tt_025C_1v80 job of acf_sedff_recirc_1 (one clock-to-Q run, one
       clock energy run and two searches) twice, each time in fresh ngspice
       processes, and requires the same figures to the last digit. Until
       step 5a the whole job ran twice. The rebuilt check of signoff
       compares the committed Liberty and Verilog with the rebuilt ones.

4. Second Review
================

Section 7 of the architecture, the counter block, was read again twice, and
seven more faults were found by working the synchronisers edge by edge. All
were accepted and are fixed in the architecture. Findings 12 and 13 came from
the first of these readings and 14 to 18 from the second. The counter
testbench runs every case below on block/counter24.v and on the routed netlist
of the flow, and its cases are described in counter24 Scan-Chained Counter,
Section 7.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The oscillator stops as WINDOW falls. Both stages of the WINDOW
       synchroniser stay at 1, so EN is still high when the clock restarts for
       a serial read. SE stays low for two more edges and the held count
       advances by 2 before shifting begins. After a 1000-edge window COUNT
       reads 998 in parallel and 1000 serially.
     - medium
     - CLK must run at least three edges after WINDOW falls before COUNT is
       read or the clock stops, and the oscillator enable of the sensor
       covers those edges (Section 7).
     - From step 3. The case stop_restart stops the clock three edges after
       WINDOW falls and finds the serial and parallel reads equal. The case
       stop_early stops it one edge after WINDOW falls, and as WINDOW falls,
       and shows the advance of 1 and of 2 (998 read as 1000).
   * - 13
     - SCAN_EN is asynchronous and passes two flip-flops, so SE rises after
       either the second or the third CLK edge, and no port shows when
       shifting starts. A reader that counts two edges samples Q_23 twice and
       reads a held 0x000400 as 0x000200.
     - low
     - SE is brought out as the output SCAN_ACTIVE. The first serial bit
       (Q_23) is SCAN_OUT sampled at the first CLK edge with SCAN_ACTIVE
       high (Section 7).
     - From step 3. The cases serial_read_before and serial_read_after raise
       SCAN_EN 0.05 ns before and 0.05 ns after an edge, so shifting starts
       on the third and on the fourth edge, and both framed reads of 0x000400
       equal the parallel read.
   * - 14
     - Nothing simulated counter24 itself. The routed check compares the
       layout with the block's own netlist, and the counter benches simulate
       uniform counters. A netlist that takes SCAN_ACTIVE from the first
       SCAN_EN stage passes DRC and LVS, and a reader then gets Q_23 twice.
     - medium
     - The function of the block is tested in Icarus Verilog with the cells'
       own models, on block/counter24.v and on the final netlist of the flow
       (Section 7).
     - From step 3. The counter testbench on both netlists in every CI run,
       and the fault scan_active_first_stage, which it must catch.
   * - 15
     - 16 clocks from a cleared count end at 0x000010, so no counter bench
       carries past bit 4 or wraps. A carry miswired at bit 8 gives the same
       waveforms and e_count as the correct counter.
     - medium
     - Each counter bench has a functional case that shifts in 0xFFFFF8,
       counts through the wrap and expects 0x000008 (Section 9).
     - At the logic level from step 3: the case wrap, the 4097-edge window
       of count_windows, and the fault carry_broken, which the testbench
       must catch. Planned for step 7: the functional case in every
       transistor-level counter bench.
   * - 16
     - Magic writes CLASS BLOCK with no SITE or SYMMETRY when a cell lacks
       LEFclass, LEFsite and LEFsymmetry. The flow then treats each flop as a
       macro with a 40 um halo, keeps it out of rows and never flips it.
     - medium
     - Every .mag carries LEFclass CORE, LEFsite unithd and LEFsymmetry X Y
       (Section 3), and the flow must find no macros (Section 7).
     - From step 1, the lef check of signoff. From step 3, make block, which
       fails when block/macros.tcl finds a master of class BLOCK or PAD in
       the routed block.
   * - 17
     - At step 3 only acf_sedff_recirc_1 exists, so 20 of the 24 bits would
       name cells with no Liberty and synthesis stops. Later, each new cell
       joins the library and the routed check fails until the block is
       routed again.
     - low
     - Rivals not drawn yet are stood in for by acf_sedff_recirc_1, each
       with a pending row, and every step that draws a cell puts it in
       counter24 and routes again (Sections 7 and 14).
     - From step 3. The routed check of signoff in every CI run, and one
       pending row for each stand-in.
   * - 18
     - The CLR rule asked for three cycles with CLR high but not that CLR
       falls before WINDOW rises. With WINDOW rising 0.3 ns before an edge
       and CLR falling 0.1 ns after it, the third edge sees EN and CLRS both
       high and is spent clearing, so the count is one short.
     - low
     - CLR falls at least three CLK edges before WINDOW rises (Section 7).
     - From step 3. The case clear_late opens a 37-edge window with WINDOW
       rising one edge before CLR falls and finds 36. With CLR falling two
       edges, one edge or no edge before WINDOW rises it finds 37, because
       the two synchronisers are equal.

5. Found While Routing counter24
================================

Routing counter24 in step 3 found one more fault, in the first cell rather than
in the plan. Its fix adds a met1 pad to every signal pin of the row template
(architecture, Section 3), so the change was given, with the requirements and
the architecture, to a reviewer who had no part in it. The reviewer found no
geometric fault in the pads in any flip or beside the kit's cells, and
reported three faults in a first version, which wrote each LEF pin as the pad
alone (Magic's ``lef write -pinonly``). Signal pins then had no li1, where the
requirements name li1 pins, and the well pins were strips instead of the
whole wells. The LEF is written in full again, so each pin holds its li1
contacts, its met1 and the pad, and each well pin is the whole well. The
third fault asked that the pad rule name the via1 footprint that the cell's
wires keep clear of, and it now does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The signal pins of acf_sedff_recirc_1 were li1 contacts, and the cell's
       own met1 ran over them: a wire of the enable stage over D, and the met1
       of SCE over SCD. The router found no access point for D on two
       instances and stopped in global routing (DRT-0073). It reached Q
       through the full-height li1 strap and left about 60 met1 shorts and
       spacing faults after detailed routing.
     - high
     - Every signal pin has an mcon and a met1 pad that holds the met1 of a
       via1 (0.32 um by 0.26 um) on a met1 track and on the nearest met2
       track, and the cell's wires keep 0.14 um from the pad. The cell was
       routed again with the pads in place, at the same 37 sites.
     - From step 3. make block in every CI run, which stops when a pin has no
       access point, the routed check of signoff (DRC and LVS of the routed
       block), and the lef check of signoff on the cell.

Routing counter24 again with acf_sedff_gated_1 in step 4 found a second
fault of the same kind, which the fix below closes for every cell.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2
     - The flow's router reached the SCE pin of two gated instances through
       its li1 with its own li1-to-met1 via (VIA_L1M1_PR_MR), placed 0.01 um
       from an mcon of the cell. Magic writes no cut layer into the LEF, so
       the router could not see the cell's mcons, and the routed block
       failed mcon.2 and ct.2 in signoff's routed check.
     - high
     - magic/views.tcl adds every mcon of the .mag to the cell's LEF as an
       OBS on layer mcon, so the router keeps its vias clear of them. Both
       cells' LEFs were rebuilt and the block routed again with 0 DRC
       errors.
     - From step 4, the routed check of signoff in every CI run, and the
       rebuilt check of each LEF.

6. The Clock Gate of the Gated Cell
===================================

A schematic simulation of a conventional clock gate, made while planning the
gated cell, found one more fault in the plan. Its fix sets a budget in gates
for CLK rather than a circuit, and the gate of acf_sedff_gated_1 was drawn to
that budget with a structure of its own. The latch of that gate keeps its
state through two clocked keepers instead of the weak keeper (L = 2 um) of
the simulated structure in the architecture, Section 2, so no keeper is
ratioed and none has to be overpowered when the latch opens.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A conventional clock gate of minimum devices (a CLK inverter, a latch
       with clocked input and feedback, a NAND and an inverter) spends
       13 fJ on an ignored clock at tt before wiring. It puts 2.7 fF on CLK,
       and its CLK inverter toggles on every clock. With plausible wiring it
       spends about 21 fJ, against the 12 fJ that the specification allows
       for e_low of the gated cells.
     - high
     - The gate puts at most three minimum gates on CLK and toggles no
       internal node on an ignored clock (Section 2). In acf_sedff_gated_1
       CLK reaches three devices: the two clocked devices of the NAND and
       the clocked p-device of the latch's pull-up. The latch's n-side clock
       is the NAND output, its high keeper is a p-device gated by that
       output, and its low keeper shares the NAND's clocked n-device.
     - From step 4, the glitch test (bench/glitch.tcl, make glitch) on the
       extracted netlist at both corners in every CI run, which the faults
       gate_latch_inverted, gate_latch_bypassed and high_keeper_always_on
       must fail, and the devices on CLK listed in
       acf_sedff_gated_1 Clock-Gated Scan-Enable Flip-Flop, Section 3. From
       step 5, the spec rows e_low_acf_sedff_gated_1 at both corners and
       the goal e_low_ratio_acf_sedff_gated_1 in the energy bench. Until
       then those rows stay on the pending list.

The clock gate as drawn was then given, with the requirements, the
architecture and the schematic of acf_sedff_gated_1 and nothing else, to a
reviewer who had no part in it. It reported no fault that it could show. It
simulated the schematic at five corners, with wiring loads on every node,
from power-up, with CLK held high for 100 us at ss_100C_1v60, and with edges
of DE, SCE and CLK in random orders, and saw no wrong gated clock. Its decks
were not kept in the project. It raised the three cautions below, none of
which needs a change to the cell.

- SCE is sampled twice, by the clock gate and by the scan mux. The gate's
  window lies inside the setup and hold of SCE, provided that the fall setup
  of SCE is characterised with DE low and D unlike Q. The characteriser
  searches every side state of SCE, that one included.
- The holds of D, SCD and SCE are positive at 1.5 ns clock slews, because
  gclk reaches the core through the gate. The Liberty carries them.
- Each femtofarad of wiring on CLK costs about 3.2 fJ an ignored clock at
  tt_025C_1v80, so the CLK net must stay short.

7. Found While Characterising
=============================

signoff's arcs check failed on one energy entry of step 4, and the first fix
for it was given, with the requirements and the architecture, to a reviewer
who had no part in it. The reviewer broke that fix with finding C1 below,
and raised C2 against the counter model of the study. The cross-check of the
energy bench in step 5 found C3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The Liberty gives SCD of acf_sedff_gated_1 39.11 fJ for a rise and a
       fall when "SCE" at ss_100C_1v60, measured with CLK low and the master
       open. signoff's runs give 13.37 fJ to 27.86 fJ. In its decks at that
       corner every 10 ps SCD edge with SCE high and CLK low is a rise, and
       every such fall has CLK high, so its largest figure is an open-master
       rise and a closed-master fall (17.18 fJ and 10.32 fJ in the
       characteriser's runs). At tt_025C_1v80 it pairs both edges in the low
       phase and passes. A first fix split every data pin's entry into one
       with "!CLK" and one with "CLK". The reviewer showed that an edge made
       while CLK is high pays most of its energy when CLK next falls and the
       master catches up (D of the gated cell at tt_025C_1v80: 5.5 fJ at
       the edge and 19.6 fJ at the fall, against 23.7 fJ for the same edge
       with CLK low). No entry holds that second part, and OpenSTA, which
       weights each entry by the probability of its condition, then counts
       24 % to 35 % less energy on D and DE than the cell spends.
     - medium
     - The split was dropped. Each data pin keeps its one entry, measured
       with CLK low, which is what a lasting edge costs in either phase of
       CLK. The arcs item stands on the pending list as a 'tool:' row, and
       the project's own pin energy test stands in for it.
     - From step 4. make pin-energy (bench/pin_energy.tcl) on both cells at
       both corners in every CI run. It drives a toggled and a still
       instance side by side and compares each rise and fall, inside a low
       phase and across a falling edge of CLK, with the Liberty within
       15 %. The test hand-inverter in tests/pin_energy.test checks the
       method against C V\ :sup:`2` of a 100 fF load.
   * - C2
     - The counter model of the study sums a_i e_high plus (1 - a_i) e_low
       over the bits, but DE is held in both figures, and DE of a counting
       bit moves whenever the bits below it carry. In acf_sedff_gated_1 each
       DE rise and fall costs 48.5 fJ at tt_025C_1v80, in the enable latch
       and the NOR. Sixteen clocks from zero give 15 such pairs, about
       45 fJ a clock that the model leaves out.
     - medium
     - The counter model adds each bit's DE transitions in the window times
       half the rise plus fall energy of DE from the Liberty.
     - Planned for step 7, with the counter model against the
       transistor-level counter.
   * - C3
     - The Liberty gives the CLK pin of acf_sedff_gated_1 one capacitance,
       2.897 fF at tt_025C_1v80, the greater of its clock states. A copy
       of the energy bench that also printed each CLK source's charge, run
       once at that corner on the netlists of commit 2bc439e, gave
       5.23 fC a rising edge with the enable high but only 4.56 fC
       (2.53 fF) with the enable low. The
       NAND's output falls under the CLK gates only in the first case,
       which would explain the difference, though no run has separated it.
       In make energy-check of CI on commit ec3cda5 the Liberty sum for
       an ignored clock is therefore 9.42 fJ against the bench's 8.17 fJ,
       so a power analysis from the Liberty would count the cell's main
       figure 15 % high. At ss_100C_1v60 the two are 7.22 fJ and 6.30 fJ.
     - low
     - None in step 5. The cross-check holds e_low to 15 % of the Liberty
       sum, and it passes at -13.2 % and -12.7 %. Step 5a, which rewrites
       the characteriser, can give the pin the capacitance of the disabled
       state and add the enabled state's extra charge to that state's CLK
       entries, so that both states sum right. signoff's arcs check allows
       either capacitance, within its factor of 1.35.
     - make energy-check in every CI run (bench/energy_check.tcl). Its
       planted errors in tests/after_signoff/energy_check.test include the
       CLK pin charge left out.
   * - C4
     - SCE falling 5 ps inside the Liberty setup with DE low left the gate
       open while the mux passed D, so the gated cell stored D.
     - high
     - Select pins searched in every wrong-bit state, after a 4 ns low phase.
     - make probe
   * - C5
     - A CLK low phase 5 ps past the Liberty width, with the gate open
       through the high phase as in counting, pushed clock-to-Q 22 % out.
     - medium
     - Width runs cover every toggling state, gate open or shut.
     - make probe

8. Review After Step 4
======================

The review after step 4 measured three things that changed the plan: a
characterisation job took 7 to 10 core-minutes against the 3 budgeted, two
cells lay 8 and 10 sites over their area goals, and the gated cell's local
clock buffer rebuilt the two phases of its gate. The changed plan was given,
with the requirements, to one reviewer who had no part in it, and the five
findings below were accepted (Design Review of the Release One
Architecture, Section 4). Step 5a covers 20 to 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The step-4 jobs averaged 525 s and the slowest took 629 s. With the
       new methods estimated at 1.5 times cheaper, and the stored-level
       rule saving at most 30 % more, a job would take 3.9 minutes on
       average and 4.7 at the slowest, and the 2-core total of Section 12
       came to 52 to 56 minutes, past the 50-minute stop.
     - high
     - The budget is set for each kind of job (a drive-1 scan cell at 4
       core-minutes), the stored level that was worse at the neighbouring
       point is searched first, and Section 12 counts serial steps at full
       length (Sections 5 and 12).
     - Step 5a. make char-sidebyside and CI's job times (Sections 9 and
       10). The mean is 5.0 core-minutes a job side by side and 6.3 in CI
       against the 4 budgeted, so the budget row stays on the pending
       list.
   * - 21
     - A 2 ps resolution writes a true 3 ps hold as up to 4.8 ps, and
       signoff's probe 30 % short of it, at 3.36 ps, still passes.
     - medium
     - The resolution is 2 ps or a tenth of the limit, whichever is
       smaller, never under 0.1 ps, and the search writes the passing end
       (Section 5).
     - From step 5a. The test search-three-ps searches a 3 ps boundary from
       three seeds and requires at most 4.2 ps and a failing probe 30 %
       short. resolution-large, resolution-tenth and resolution-finest try
       each side of the rule, and signoff's arcs check probes every
       constraint.
   * - 22
     - e_low_data and e_hold had no second estimate. A deck whose D toggles
       on every other cycle halves the D share of e_low_data, and the
       Liberty could not show it, because D's energy was taken with DE
       high.
     - medium
     - D gets a Liberty entry when "!SCE&!DE", and e_low_data is compared
       with e_low plus that entry within 15 %. e_hold is compared with the
       counter model in hold (Sections 5 and 11).
     - From step 5a for e_low_data. make energy-check on every drawn cell
       at both corners, and the planted errors plant-data-halved,
       plant-data-doubled and plant-data-states-swapped
       (tests/energy_check.test) and data-halved and data-doubled on the
       run's own figures (tests/after_signoff/energy_check.test). Planned
       for step 7: e_hold.
   * - 23
     - The plan had the drawing aid set every gap, so that a cell's width
       would be found by the tool, where the customer asks for cells drawn
       by hand.
     - medium
     - The designer chooses the column order, pairing, contact heights and
       gap widths in each cell's column list, and the aid reports each
       gap's slack against its rule minimum (Section 3).
     - Step 5b: magic/draw/gaps.py reports every gap's rule minimum and
       slack, negotiate.py repeats the report after routing with the
       nets over each gap, and tests/draw.test checks a gap at zero
       slack, one with 50 nm to give back and one 5 nm under its
       minimum. The column list of acf_sedff_recirc_1 sets every gap by
       hand.
   * - 24
     - Redrawing acf_sedff_recirc_1 and acf_sedff_gated_1 stops their
       label-swap, contact and design-swap patches from applying, so
       signoff cannot run those faults and CI fails.
     - low
     - Steps 5b and 5c remake each fault patch of the redrawn cell and see
       it fail (Section 14).
     - Step 5b remade the three patches of acf_sedff_recirc_1, and
       signoff's faults check caught the two layout faults by lvs and the
       design swap by logic in CI on commit ba7d5b1. Planned for step 5c
       on acf_sedff_gated_1.

9. Characteriser After Step 5a
==============================

Step 5a rewrote the constraint searches of char/ by the methods of the
release-one architecture, Section 5. A search stops at 2 ps or a tenth of
the limit and writes the passing end. Each stored bit has its own ngspice
process, so that the variants of a select pin (a case for each stored level)
are visited at every grid point without reloading the circuit. The variant
that was worst at the last point is searched, and every other variant is run
once at its answer and searched only where it fails there. A run in which Q
must switch ends 0.5 ns after the clock edge plus 1.10 times the settled
clock-to-Q. Three savings beyond Section 5 came from profiling the jobs.
Points inside a grid, whose seed from three neighbours was within 3 ps four
times in five, start from an 8 ps bracket instead of 50 ps. A hold grid
takes its first row and column from the setup grid of the same pin and edge
turned over, since a hold moves against the setup by about as much. The
other loads of a slew reuse the held-edge references of the first load's
clock-to-Q run and simulate only the edges that switch Q.

One method of Section 5 was not built. ngspice 45 solves the operating point
at the start of every transient and has no command that keeps it for the
next one short of reloading the circuit, which takes about 0.33 s against
the 26 ms of the operating point itself. Holding the storage nodes with .ic
instead of .nodeset cut the operating point from 57 to 35 iterations in a
trial at ss_100C_1v60, but the transient then took 59 more, so nothing was
gained.

``make char-sidebyside`` ran the characteriser of commit bc309bf and that of
commit fd71c99 at the same time on the 8-core machine, four jobs at once.
It ran from the working tree just before fd71c99 was made, with char/ as
committed there. The table below gives what char/jobtime.tcl printed for
each job. The new jobs also report their ngspice time from their own
processes, and it agreed with jobtime's reading of the waited children to
the tenth of a second (339.9 s and 250.6 s).

+----------------------------------+---------------+------------+------------+--------------+-----------+
| Job                              | Characteriser | Transients | tclsh (s)  | ngspice (s)  | Total     |
|                                  |               |            |            |              | (core-min)|
+==================================+===============+============+============+==============+===========+
| acf_sedff_gated_1, ss_100C_1v60  | bc309bf       | 2,850      | 14.2       | 662.2        | 11.3      |
+----------------------------------+---------------+------------+------------+--------------+-----------+
| acf_sedff_gated_1, ss_100C_1v60  | fd71c99       | 1,575      | 8.0        | 339.9        | 5.8       |
+----------------------------------+---------------+------------+------------+--------------+-----------+
| acf_sedff_recirc_1, tt_025C_1v80 | bc309bf       | 2,680      | 8.2        | 520.3        | 8.8       |
+----------------------------------+---------------+------------+------------+--------------+-----------+
| acf_sedff_recirc_1, tt_025C_1v80 | fd71c99       | 1,568      | 5.0        | 250.6        | 4.3       |
+----------------------------------+---------------+------------+------------+--------------+-----------+

The new characteriser takes about half the CPU time, a mean of 5.0
core-minutes a job against 10.0, which is short of the 4 core-minutes that
Section 12 budgets for a drive-1 scan cell. The budget row on the pending
list keeps these figures. In the committed jobs about 90 searches a job
start from the 50 ps bracket and take 8.3 to 8.8 runs each, about half of
the job's transients, because the seeds of the first row and column miss
by 33 to 52 ps at the median. The 64 searches inside the grids take 4.4 to
4.7 runs each.

char/libdiff.tcl gave the largest change of each kind of Liberty value
between the two runs, as in the table below.

+-------------+---------------------------+----------------------------+--------------------+
| Kind        | gated_1, ss_100C_1v60     | recirc_1, tt_025C_1v80     | Limit              |
+=============+===========================+============================+====================+
| delay       | 0.029 %                   | 0.033 %                    | 1 %                |
+-------------+---------------------------+----------------------------+--------------------+
| slew        | 0.452 %                   | 0.329 %                    | 1 %                |
+-------------+---------------------------+----------------------------+--------------------+
| energy      | 0.188 %                   | 0.149 %                    | 1 %                |
+-------------+---------------------------+----------------------------+--------------------+
| capacitance | 0                         | 0                          | 1 %                |
+-------------+---------------------------+----------------------------+--------------------+
| leakage     | 0                         | 0                          | 1 %                |
+-------------+---------------------------+----------------------------+--------------------+
| constraint  | 1.94 ps                   | 2.13 ps                    | 2 ps or 1 %        |
+-------------+---------------------------+----------------------------+--------------------+
| pulse width | 1.77 ps                   | 1.59 ps                    | 2 ps or 1 %        |
+-------------+---------------------------+----------------------------+--------------------+

The delays, slews and energies move only where the clock-to-Q runs of the
other loads now take the first load's references. Between the committed
Liberty of bc309bf and that of fd71c99, one constraint of each cell lies
past its limit, both at tt_025C_1v80. The hold of SCE rising of
acf_sedff_recirc_1 at tt_025C_1v80 moved from -97.32 ps to -95.19 ps at
one grid point, 2.13 ps where 2 ps is allowed, and the hold of D falling
of acf_sedff_gated_1 at tt_025C_1v80 moved from 91.00 ps to 93.27 ps,
2.27 ps. The old search wrote the passing end of a 0.5 ps bracket and the
new one that of a bracket up to 2 ps wide, and a limit moves by about 2 ps
with the order of the probes, so a change a little over 2 ps is within what
Section 5 allows but not within the limit set for this comparison. Both are
holds, which signoff's arcs check probes like every other constraint.

In CI on commit fd71c99 signoff's arcs check simulated one energy entry of
each pin. For D of acf_sedff_recirc_1 it took the new entry with the enable
off (0.054 fJ against 0.045 fJ in its runs at tt_025C_1v80) and for D of
acf_sedff_gated_1 the entry with DE high. ``make pin-energy`` checks every
data pin's entry with the pin driving the input stage, and ``make
energy-check`` the sum that holds the gated cell's entry with the enable off.

10. Time Budget at Step 5a
==========================

The table below recounts ACF Library Architecture, Release One, Section 12,
from CI on commit fd71c99, which ran on the 8-core machine in 1,082 s and
ended green. Each characterisation job printed its CPU time, and signoff's
report gives each check's time but not how many cores it used, so its rows
hold the sum of those times. The glitch test prints no time and is not
counted. Release one's characterisation is scaled from the four drive-1 jobs
by the ratios of the budget (a drive-2 job at 2.5 of 4, acf_edff_1 at 2 and
acf_dff_1 at 1).

+----------------------------------+-------------------+------------------------------------+
| Step                             | Budget (core-min) | Measured at step 5a (core-min)     |
+==================================+===================+====================================+
| tool check and installs          | 2                 | 0                                  |
+----------------------------------+-------------------+------------------------------------+
| views and extraction             | 1                 | under 1                            |
+----------------------------------+-------------------+------------------------------------+
| unit tests, with a sample of one | 5                 | 2.3 for the suites (136 s, the     |
| job run twice                    |                   | sample included) and 1.2 for make  |
|                                  |                   | pin-energy                         |
+----------------------------------+-------------------+------------------------------------+
| characterisation                 | 45                | 25.2 for the 4 drive-1 jobs        |
|                                  |                   | (323 s to 426 s each, 1,565 to     |
|                                  |                   | 1,582 transients), so about 71 for |
|                                  |                   | the 16 jobs of release one         |
+----------------------------------+-------------------+------------------------------------+
| block, place and route           | 5                 | 6.9 (206 s on 2 cores)             |
+----------------------------------+-------------------+------------------------------------+
| signoff drawn and model checks,  | 14                | 4.0, the sum of the checks' times  |
| abutment, routed block           |                   |                                    |
+----------------------------------+-------------------+------------------------------------+
| cell benches                     | 7                 | 5.2 for the energy bench (159 s    |
|                                  |                   | and 154 s on one core each), and   |
|                                  |                   | about 1.5 after signoff, for the   |
|                                  |                   | planted deck and make compare      |
+----------------------------------+-------------------+------------------------------------+
| counter benches at tt            | 10                | not built                          |
+----------------------------------+-------------------+------------------------------------+
| faults                           | 6                 | 1.2, the check's time for          |
|                                  |                   | 12 plantings                       |
+----------------------------------+-------------------+------------------------------------+

The parts measured today come to about 48 core-minutes. Counted for release
one, with characterisation at about 71 and the counter benches at their
budgeted 10, the table comes to about 104 core-minutes, or 2 + 102 / 2 =
53 minutes on 2 cores, past the 50 at which the work goes back to the
architects. The jobs of CI took 22 % to 26 % more CPU time than the same
jobs side by side (Section 9), where four jobs shared the machine without
the flow, and the flow itself took 206 s against 146 s at step 5. Counted
with the side-by-side mean of 5.0 core-minutes a job, the characterisation
of release one would take about 56 core-minutes and the table about
45 minutes on 2 cores. The budget row on the pending list keeps both
counts.
