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
Section 14. Finding 10 is covered from step 1 and findings 1, 3, 5, 8 and 11
from step 2. The other tests and runs in the table are planned.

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
       Still open: in the make lib run of step 2 on the 8-core machine, the
       jobs of acf_sedff_recirc_1 took 350 s (tt_025C_1v80, 2626
       transients) and 369 s (ss_100C_1v60, 2671 transients), about twice
       the 3 core-minutes budgeted, so the recount of Section 12 passes
       50 minutes on 2 cores and is returned to the architects.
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
     - Planned for step 3. A counter testbench case that clears from an arbitrary
       state with the clock running.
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
     - Planned for step 3. A counter testbench case that shifts a held count out
       through SCAN_OUT.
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
     - From step 2. make test runs the tt_025C_1v80 job of
       acf_sedff_recirc_1 a second time, the test job-repeatable requires
       the two cell groups to be equal to the byte, and the rebuilt check of
       signoff compares the committed Liberty and Verilog with the rebuilt
       ones.

4. Open Cases
=============

A second review of the architecture found two more cases by reading it. They
have not been simulated, and counter24 is not built yet, so both are open and
stay on the pending list (signoff/pending). Their fixes are part of
counter24 Scan-Chained Counter, Section 5, and are listed below with the
planned cases that will cover them.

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
       covers those edges.
     - Planned for step 3. A counter testbench case that stops and restarts the
       clock. Not built yet.
   * - 13
     - SCAN_EN is asynchronous and passes two flip-flops, so SE rises after
       either the second or the third CLK edge, and no port shows when
       shifting starts. A reader that counts two edges samples Q_23 twice and
       reads a held 0x000400 as 0x000200.
     - low
     - SE is brought out as the output SCAN_ACTIVE. The first serial bit
       (Q_23) is SCAN_OUT sampled at the first CLK edge with SCAN_ACTIVE
       high.
     - Planned for step 3. A counter testbench case that raises SCAN_EN close to
       a clock edge, run at both settling outcomes. Not built yet.
