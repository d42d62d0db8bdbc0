.. ===========================================================================
.. counter24.rst  24-bit scan-chained counter block
.. ===========================================================================

==============================
counter24 Scan-Chained Counter
==============================

1. Design
=========

counter24 is the 24-bit scan-chained counter of the frequency-to-digital
converter in *A Fully-Integrated 71 nW CMOS Temperature Sensor for Low Power
Wireless Sensor Nodes*, Section II-D, built from acf cells. A ring oscillator
clocks every bit while a window from the reference oscillator enables the
count. After the window closes the bits hold, the count is read in parallel
or shifted out through the scan chain, and CLR clears it. The block shows that
every acf cell places, routes and signs off in real rows.

counter24 is not built yet and will first be built in step 3 of the order of
work in the release-one architecture, Section 14.

The six rival cells fill the 24 bits in turn, so bit i uses the cell at
position i mod 6 in the table below.

+----------+--------------------+----------------+
| Position | Cell               | Bits           |
+==========+====================+================+
| 0        | acf_sedff_recirc_1 | 0, 6, 12, 18   |
+----------+--------------------+----------------+
| 1        | acf_sedff_merged_1 | 1, 7, 13, 19   |
+----------+--------------------+----------------+
| 2        | acf_sedff_gated_1  | 2, 8, 14, 20   |
+----------+--------------------+----------------+
| 3        | acf_sedff_recirc_2 | 3, 9, 15, 21   |
+----------+--------------------+----------------+
| 4        | acf_sedff_merged_2 | 4, 10, 16, 22  |
+----------+--------------------+----------------+
| 5        | acf_sedff_gated_2  | 5, 11, 17, 23  |
+----------+--------------------+----------------+

The synchronisers use acf_dff_1 and OVERFLOW uses acf_edff_1. Until those two
cells exist, the kit's sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__edfxtp_1
stand in for them, and the pending list records the substitution.

2. Ports
========

The block has the ports below. WINDOW, CLR and SCAN_EN are asynchronous to
CLK.

+-------------+-----------+-------+--------------------------------------------+
| Port        | Direction | Width | Description                                |
+=============+===========+=======+============================================+
| CLK         | input     | 1     | ring-oscillator clock                      |
+-------------+-----------+-------+--------------------------------------------+
| WINDOW      | input     | 1     | count window from the reference oscillator |
+-------------+-----------+-------+--------------------------------------------+
| CLR         | input     | 1     | clear request                              |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_EN     | input     | 1     | scan shift request                         |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_IN     | input     | 1     | scan input of bit 0                        |
+-------------+-----------+-------+--------------------------------------------+
| COUNT       | output    | 24    | count value, COUNT[i] = Q_i                |
+-------------+-----------+-------+--------------------------------------------+
| OVERFLOW    | output    | 1     | set when the count wraps, cleared by CLR   |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_OUT    | output    | 1     | scan output, the same net as COUNT[23]     |
+-------------+-----------+-------+--------------------------------------------+
| SCAN_ACTIVE | output    | 1     | shift in progress (SE)                     |
+-------------+-----------+-------+--------------------------------------------+

3. Bits
=======

Each bit is a scan-and-enable flip-flop that loads SCD when SCE is high,
otherwise D when DE is high, and otherwise holds. Bit i takes the inputs
below. The carry C_i is a ripple chain of kit AND gates with C_0 = 1 and
C_(i+1) = C_i AND Q_i.

+-------+---------------------------------------+
| Input | Net                                   |
+=======+=======================================+
| D_i   | NOR(Q_i, CLRS)                        |
+-------+---------------------------------------+
| DE_i  | CLRS OR (EN AND C_i)                  |
+-------+---------------------------------------+
| SCD_i | SCAN_IN for bit 0, Q_(i-1) otherwise  |
+-------+---------------------------------------+
| SCE_i | SE                                    |
+-------+---------------------------------------+

The synchronised controls set the mode of every bit on the same CLK edge, as
listed below.

+----+------+----+-------+---------------------------------------------+
| SE | CLRS | EN | Mode  | Q_i after the edge                          |
+====+======+====+=======+=============================================+
| 1  | x    | x  | shift | Q_(i-1), SCAN_IN for bit 0                  |
+----+------+----+-------+---------------------------------------------+
| 0  | 1    | x  | clear | 0                                           |
+----+------+----+-------+---------------------------------------------+
| 0  | 0    | 1  | count | NOT Q_i where C_i = 1, Q_i otherwise        |
+----+------+----+-------+---------------------------------------------+
| 0  | 0    | 0  | hold  | Q_i                                         |
+----+------+----+-------+---------------------------------------------+

4. Synchronisers and Overflow
=============================

WINDOW, CLR and SCAN_EN each pass through a two-stage synchroniser of
acf_dff_1 cells, giving EN, CLRS and SE. A change on one of these inputs
therefore reaches the bits after the second or the third CLK edge, and every
bit sees it on the same edge whatever the spread of setup times among the
rivals. The synchronisers are not in the scan chain.

OVERFLOW is an acf_edff_1 with D = NOT CLRS and DE = CLRS OR (EN AND C_24).
It is set on the edge that wraps the count from 0xFFFFFF to 0 and cleared with
the count. It is not in the scan chain.

5. Operating Rules
==================

The sensor must drive the block by the rules below.

1. Before a window opens, CLR must be high with WINDOW low for at least three
   CLK cycles. CLRS moves only on CLK edges and the count clears on the first
   edge after CLRS rises, so the oscillator enable of the sensor includes CLR.
2. CLR does nothing while the oscillator is stopped. The same holds at
   power-up, when the synchronisers and bits start in any state.
3. After WINDOW falls, CLK must run for at least three more edges before COUNT
   is read or the clock stops, and the oscillator enable covers those edges.
   If the clock stops sooner, EN stays high and the held count advances when
   the clock restarts (Design Review, Section 4, case 12).
4. Once rule 3 is met, COUNT holds and can be read in parallel with the clock
   running or stopped.
5. A serial read raises SCAN_EN with the clock running. The first serial bit
   (Q_23) is SCAN_OUT sampled at the first CLK edge with SCAN_ACTIVE high, and
   each later edge gives the next bit down to Q_0 (Design Review, Section 4,
   case 13).

6. Implementation
=================

The block is a structural Verilog netlist of acf cells and kit gates, placed
and routed with the settings below.

+------------------+-----------------------------------------------------------+
| Item             | Value                                                     |
+==================+===========================================================+
| Netlist          | block/counter24.v                                         |
+------------------+-----------------------------------------------------------+
| Flow             | OpenROAD flow scripts, platform sky130hd                  |
+------------------+-----------------------------------------------------------+
| acf views added  | LEF, Liberty and GDS through ADDITIONAL_LEFS,             |
|                  | ADDITIONAL_LIBS and ADDITIONAL_GDS                        |
+------------------+-----------------------------------------------------------+
| Clock constraint | 20 ns on CLK                                              |
+------------------+-----------------------------------------------------------+
| DRC and LVS      | routed check of signoff                                   |
+------------------+-----------------------------------------------------------+

The 20 ns constraint is far tighter than any ring oscillator of the sensor
needs. LVS is taken from signoff because the flow's own ``make lvs`` fails as
installed.
