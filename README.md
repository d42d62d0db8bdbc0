# acf

## 1. Design

acf is a SKY130 standard-cell library of low-energy scan-and-enable flip-flops that abut sky130_fd_sc_hd on its 2.72 um rows. Every cell is laid out in Magic from a hand-written column placement (Section 3) and signed off against a hand-written schematic. Release one answers which scan-and-enable topology costs least energy per clock at 1.8 V inside the frequency-to-digital counter of "A Fully-Integrated 71 nW CMOS Temperature Sensor for Low Power Wireless Sensor Nodes" (Section II-D), where most bits spend most clocks with enable low.

## 2. Build

The whole build, the sign-off and the study are made by one command:

    make

The library is built, the unit tests run and `make signoff` follows with:

    make test

Built files go under build/ only. The committed LEF, Liberty (lib/) and Verilog views are copied from build/ by `make refresh`, which CI never runs, and signoff compares each committed view with the one just built.

## 3. Characterisation

`make lib` characterises every cell at every corner on the netlist that `signoff extract` writes, with the PDK's combined models. A job is one cell at one corner, run by char/characterise.tcl on one core. It drives single-threaded ngspice processes through pipes, one for each stored bit of the constraint runs, each of which loads the models once, so `make -j` spreads the jobs over the cores. Each job writes its cell group, its transient count, wall time and CPU time (of tclsh and of ngspice) under build/char/CORNER/CELL/, with a record of every search in searches.txt, and char/library.tcl joins the groups into build/lib/acf__CORNER.lib. `make verilog` then writes each cell's Verilog model with char/verilog.tcl, taking the specify delays from the tt_025C_1v80 Liberty.

Every constraint point starts from a seed taken from its neighbours in the grid. Inside the grid three neighbours give the seed and the first bracket is 8 ps wide. Along the first row and column the steps come from the setup grid of the same pin and edge turned over (for a hold), or from the last grid of the same kind, and the first bracket is 50 ps wide. A ladder of runs from the seed finds the bracket, one end failing and one passing, and the search then bisects it, straddling an estimate from the clock-to-Q push-out where it has one, until it is no wider than 2 ps or a tenth of the limit, whichever is smaller, and never under 0.1 ps. The passing end is written. A search that does not close in 12 runs, or a ladder that finds no bracket in 20, stops the job with the cell, corner, pin and point named.

A data pin (D, SCD) is searched in the states in which it decides the stored bit and Q toggles, one case for each level that it stores. A select pin (DE, SCE) is searched in every state of the other pins in which a change too near the edge can store a wrong bit, whether Q then toggles or must hold. In a gated cell the clock gate and the scan mux read SCE apart, so with DE low a late fall of SCE leaves the gate open while the mux already passes D, and the cell stores D even where SCD equals Q. Those states are cases too. Where SCD equals Q, the old level of SCE stores the right bit as well, so such a state fails only in a window of offsets and passes on both sides of it. A window variant therefore never leads the search at a point: it is run at the answer of the others and, where it fails there, searched upwards from that answer. A window that lay wholly above that answer would not be seen, and `make probe` (below) runs the gated cell's window states at the Liberty's limit. Every case has one variant for each state of the pins that the logic ignores. At each point the variant that was worst at the last point is searched, every other one is run once at its answer, and a variant that fails there is searched in turn, so the greatest limit is kept. Every constraint run starts with CLK high, as after the edge that stored the bit, and CLK falls 4 ns before the edge under test, so that the master and a gated cell's enable latch open as they do in use. The clock NAND of acf_sedff_gated_1 has an internal node that floats while CLK is low and is still charging several ns after CLK falls. Runs that started in a settled low phase, from an operating point with CLK low, put the setup of SCE falling with DE low at ss_100C_1v60 6 ps to 10 ps short of what a 4 ns low phase needs, and a 2 ns low phase moved it about 4 ps further in one state. The constraints therefore hold for a low phase of at least 4 ns before the rising edge. A pulse-width run also starts with CLK high and the pins at the levels of its case, which is every state in which the pulse stores a new bit, for both stored bits. A high pulse follows a 4 ns low phase. Before a low pulse, a gated cell's enable latch holds either level through the first high phase: held open, as in a counter bit that counts, the master is shut while D moves and the low phase must open it and let it take D; held shut, the master follows D all along. The greatest width over those cases is kept. A run in which Q must switch ends 0.5 ns after the clock edge plus 1.10 times the settled clock-to-Q, where its push-out is decided. A run in which Q must hold keeps a 6 ns tail, because a late wrong bit, such as the gated cell's enable latch resolving slowly near its setup, shows only there.

`make char-sidebyside` runs the characteriser of an older commit (OLD_CHAR, by default bc309bf) and the present one side by side on acf_sedff_gated_1 at ss_100C_1v60 and acf_sedff_recirc_1 at tt_025C_1v80. char/jobtime.tcl prints each job's transients and CPU time, and char/libdiff.tcl the largest change of every kind of Liberty value between the two.

The table below gives what each part of the Liberty holds.

| Part | Measurement |
| --- | --- |
| CLK to Q | delay at 50 %, slew from 20 % to 80 %, straight input ramps, 7 clock slews by 6 loads |
| setup, hold | the offset at which clock-to-Q has grown by 10 %, or the bit is lost, or (where Q must hold) Q moves by 10 % of VDD, to 2 ps or a tenth of the limit; the worst over the states above |
| pulse width | the least CLK high and low widths by the same criterion, the greatest over the states above |
| capacitance | input charge over the swing at 0.053 ns slew, the greater of the clock states for CLK |
| leakage | operating point of every input state and stored bit, every source counted, at ngspice's default gmin as signoff uses |
| energy | CLK with Q unchanged in each enable state, each data pin in the state where it drives the input stage, D also with the enable off ("!SCE&!DE"), and the extra energy of a clock edge that switches Q less the load's C V^2 |

The clock gate of acf_sedff_gated_1 is tested at transistor level by `make glitch`, which runs bench/glitch.tcl on the cell's sign-off netlist at each corner. DE and SCE change while CLK is high, at six offsets after the rising edge and in every order, and the gated clock must neither lose nor gain a pulse. The latched enable must also settle, after CLK falls, within the least CLK low width that the cell's Liberty gives at that corner, and it must lie within 10 % of VDD of its rail before every rising edge of CLK. The planted faults gate_latch_inverted, gate_latch_bypassed and high_keeper_always_on must each fail the test. The cell's datasheet, doc/acf_sedff_gated_1.rst, gives the results.

`make pin-energy` runs bench/pin_energy.tcl on every cell at every corner. It drives a toggled and a still instance of the sign-off netlist side by side, so that CLK, the side pins and leakage cancel in the difference of their supply energy, and it requires every rise and fall of every data pin, inside a low phase of CLK and across a falling edge, to lie within 15 % of the Liberty's figure at 10 ps. It stands in for the one arcs item that is open as a 'tool:' row on signoff/pending.

`make probe` runs bench/probe.tcl on every case of tests/cases/probe at every corner. A case names a cell, a limit of its Liberty at one point of the table, a margin, the levels with which a first rising edge stores a bit q0, and the states that the pins take in the phase before the edge or pulse under test. The sign-off netlist is run at the limit plus the margin for both levels of q0, with 5 fF on Q, and must store the bit that the cell's function gives: Q must stay within 10 % of VDD of its rail, or switch within 1.10 times the clock-to-Q of a run far from the limit. The states are reached through real clock edges and not from an operating point, so that the probe does not share the characteriser's way of setting them up. tests/probe.test runs the bench on the schematic with one Liberty whose limit is generous, which must pass, and one whose limit is far short, which must fail.

## 4. Counter block

`make block` places and routes counter24 (block/counter24.v) with the OpenROAD flow scripts on platform sky130hd, in its own run folder build/block, from the committed LEF and tt_025C_1v80 Liberty and the GDS just built. It prints the flow's wall time and fails when the routed block holds a macro. `make counter24-rtl` and `make counter24-routed` run the Icarus Verilog testbench block/counter24_tb.v, one simulation per case in tests/cases/counter24/, on block/counter24.v and on the flow's final netlist. The block is described in doc/counter24.rst.

## 5. Layout

Each cell's .mag under cells/ is the source of its layout, and no build step writes it. Each layout was drawn from a column list written by hand (magic/draw/CELL.py): the pairs of NMOS and PMOS devices, the width of every diffusion gap, the height and sideways jog of every gate contact, the gaps that hold an li1 strap between their n and p contacts, and the met1 trunks that the designer gives the nets crossing a crowded stretch. magic/draw/place.py places those columns, magic/draw/negotiate.py wires li1 and met1 with a negotiated-congestion maze router, and magic/draw/paint.tcl paints the result in Magic and saves the .mag. acf_sedff_recirc_1 is redrawn with:

    python3 magic/draw/negotiate.py magic/draw/acf_sedff_recirc_1.py cells/sedff_recirc/acf_sedff_recirc_1.cdl build/acf_sedff_recirc_1.paint 60 7
    ACF_CELL=acf_sedff_recirc_1 ACF_SHAPES=build/acf_sedff_recirc_1.paint ACF_OUT=cells/sedff_recirc/acf_sedff_recirc_1 \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/draw/paint.tcl

The last two arguments are the most negotiation rounds and the seed of the net order, and the router gives the same wires for the same column list and seed. On acf_sedff_recirc_1 it closed in 28 rounds, in 2 min 40 s of one core on a loaded 8-core machine.

The designer narrows each gap to what its rules and routes need. `python3 magic/draw/gaps.py COLUMNS CDL` prints, for every gap, its width, the rule minimum that its own shapes and those of its two columns set (poly.2 between gates and pads, licon.11 between a contact and a gate, li.3 between a strap or pad and another net's li1, licon.14 and poly.4 beside a wider device's diffusion), the rule that sets it, and the slack. negotiate.py prints the same report after routing, with the nets whose wires pass over each gap by layer, starred where a wire lies wholly inside the gap, as a strap or a wire down to a contact does. Gate contacts may stand at any height from 845 to 1445 nm (the bottom of the licon), where licon.14 holds to both diffusions and the npc that Magic grows merges with the full-width npc strip, and may jog 60 nm to either side, so that a pad leaves a gap that needs its room. Two neighbouring gates on one net can share one pad in the gap between them. Gap widths are multiples of 10 nm, and a contacted gap between two gates an odd multiple, because the router works on a 10 nm grid. negotiate.py refuses a trunk or pin pad that comes within the spacing rule of another net's fixed shape before it routes. It does not keep two vias of one wire 0.19 um apart (mcon.2), which a trial of acf_sedff_gated_1 showed once, so every routed cell is checked with Magic's full DRC before its .mag is saved.

Every signal pin has a met1 pad over its li1 contact, placed on a met1 track and reaching a met2 track, so that a block router can drop a via1 on it. magic/views.tcl also writes every mcon of the cell into its LEF as an obstruction, because a router that reaches a li1 pin with its own mcon must keep clear of the cell's. The drawing scripts need Python with NumPy. They are a drawing aid, not part of the build, and tests/draw.test checks the gap report on a two-input NAND in tests/cases/draw/.

acf_sedff_gated_1 was drawn with an earlier state of the aid (fixed pad rows, a faster-growing congestion cost and no trunks), so its column list no longer routes to its committed .mag.

## 6. Sign-off

The project needs `signoff`, which is installed on the machine (`signoff help` describes it). `make signoff` runs `signoff run signoff/acf.toml` on the views just built and then prints signoff/pending. A unit test runs a sample of the tt_025C_1v80 job of acf_sedff_recirc_1 (one clock-to-Q run, one clock energy run and two searches) twice, in fresh ngspice processes, and requires the same figures to the last digit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed on signoff/pending.

The energy bench, bench/energy.sp, is a [[bench]] of signoff/acf.toml, so signoff runs it at both corners on the extracted netlists of the acf cells and of the kit's sdfxtp_1, edfxtp_1 and sedfxtp_1, and judges the specification's energy rows on what it prints. Every figure has its own instance with its own supply and CLK source, under the conditions of the study: 150 ps ramps, a 20 ns period, 5 fF on Q, and 8 cycles measured after 2. A figure is the energy from VPWR and VPB plus VDD times the charge that the CLK source gives from each rising edge to the next falling one, per cycle. The deck reads Q after every measured edge and stops with an error, printing nothing, if a cell did not toggle or hold as its figure requires. After `make signoff`, `make bench-time` prints each corner's run time, and `make energy-check` compares e_low, e_high and e_low_data of every drawn cell with the sum of its Liberty energies for one cycle (bench/energy_check.tcl), within 15 % for e_low and e_low_data and 2.5 % for e_high. e_low_data is taken as e_low plus the mean D energy of the entry when "!SCE&!DE". It then runs tests/after_signoff/, which plants errors in copies of that run's own figures and Liberty of acf_sedff_gated_1 and requires the cross-check to fail on each, and runs signoff's assembled deck once more with tests/faults/energy_data_equals_q.patch applied, which must stop with no figure. `make compare` prints the comparison of doc/study.rst from the same run (bench/compare.tcl): the bench's energies beside clock-to-Q, setup, hold, leakage and area from each cell's Liberty, the kit's own for its cells, and draws the chart build/compare/study.svg.

## 7. Tools

CI runs .ci/run, which checks the tools below, installs tcllib and NumPy from Debian when they are missing, and calls `make test`.

| Tool | Use |
| --- | --- |
| magic | GDS, LEF and netlist of each cell |
| ngspice | characterisation and benches |
| iverilog, vvp | tests of the generated Verilog models, counter testbench |
| OpenROAD flow scripts in $FLOW_HOME, openroad, sta | counter block and timing |
| yosys | counter block |
| netgen | LVS |
| klayout | DRC |
| signoff | sign-off of the library |
| tclsh with tcllib (tcltest, json) | tests and Tcl tools |
| python3 with NumPy | drawing aid in magic/draw and its tests |
| sky130A in $PDK_ROOT | process kit |
