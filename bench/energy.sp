* energy.sp  Energy per clock of each cell under the study's conditions
*
* signoff runs this deck at every corner and supplies the models, vdd and
* the extracted cells. Each figure is printed in fJ as "NAME = VALUE".

* ----------------------------------------------------------------------------
* Inputs shared by the instances
* ----------------------------------------------------------------------------

* Data moves in the middle of a low phase of CLK, at 25 ns + k 20 ns. These
* sources are ideal, and their charge is not counted.
vtoggle  d_toggle 0 pulse(0 {vdd} 25n 150p 150p 19.85n 40n)
vstep    d_step   0 pwl(0 0 25n 0 25.15n {vdd})
vload    de_load  0 pwl(0 {vdd} 25n {vdd} 25.15n 0)
vhigh    de_high  0 {vdd}

* ----------------------------------------------------------------------------
* Slots
* ----------------------------------------------------------------------------

* One cell with its own rail (VPWR and VPB), its own CLK source and 5 fF on
* Q. CLK rises at 10 ns + k 20 ns in 150 ps, rail to rail.

.subckt slot_acf_sedff_recirc_1 d de
vrail  rail 0 {vdd}
vclock clk  0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
*           CLK D DE SCD SCE VGND VNB VPB  VPWR Q
xcell       clk d de 0   0   0    0   rail rail q acf_sedff_recirc_1
cload q 0 5f
.ends

.subckt slot_acf_sedff_gated_1 d de
vrail  rail 0 {vdd}
vclock clk  0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
*           CLK D DE SCD SCE VGND VNB VPB  VPWR Q
xcell       clk d de 0   0   0    0   rail rail q acf_sedff_gated_1
cload q 0 5f
.ends

.subckt slot_sdfxtp_1 d
vrail  rail 0 {vdd}
vclock clk  0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
*           CLK D SCD SCE VGND VNB VPB  VPWR Q
xcell       clk d 0   0   0    0   rail rail q sky130_fd_sc_hd__sdfxtp_1
cload q 0 5f
.ends

.subckt slot_edfxtp_1 d de
vrail  rail 0 {vdd}
vclock clk  0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
*           CLK D DE VGND VNB VPB  VPWR Q
xcell       clk d de 0    0   rail rail q sky130_fd_sc_hd__edfxtp_1
cload q 0 5f
.ends

.subckt slot_sedfxtp_1 d de
vrail  rail 0 {vdd}
vclock clk  0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
*           CLK D DE SCD SCE VGND VNB VPB  VPWR Q
xcell       clk d de 0   0   0    0   rail rail q sky130_fd_sc_hd__sedfxtp_1
cload q 0 5f
.ends

* ----------------------------------------------------------------------------
* One instance for each figure, named after it
* ----------------------------------------------------------------------------

* SCE and SCD are low. For e_low and e_low_data, DE stays high until 25 ns
* with D low, so that edge 0 stores Q = 0, and D is then high or toggling.
* sdfxtp_1 has no enable, so its e_low holds D low.

*                                              D        DE
xe_high_acf_sedff_recirc_1                     d_toggle de_high slot_acf_sedff_recirc_1
xe_low_acf_sedff_recirc_1                      d_step   de_load slot_acf_sedff_recirc_1
xe_low_data_acf_sedff_recirc_1                 d_toggle de_load slot_acf_sedff_recirc_1

xe_high_acf_sedff_gated_1                      d_toggle de_high slot_acf_sedff_gated_1
xe_low_acf_sedff_gated_1                       d_step   de_load slot_acf_sedff_gated_1
xe_low_data_acf_sedff_gated_1                  d_toggle de_load slot_acf_sedff_gated_1

xe_high_sky130_fd_sc_hd__sdfxtp_1              d_toggle         slot_sdfxtp_1
xe_low_sky130_fd_sc_hd__sdfxtp_1               0                slot_sdfxtp_1

xe_high_sky130_fd_sc_hd__edfxtp_1              d_toggle de_high slot_edfxtp_1
xe_low_sky130_fd_sc_hd__edfxtp_1               d_step   de_load slot_edfxtp_1
xe_low_data_sky130_fd_sc_hd__edfxtp_1          d_toggle de_load slot_edfxtp_1

xe_high_sky130_fd_sc_hd__sedfxtp_1             d_toggle de_high slot_sedfxtp_1
xe_low_sky130_fd_sc_hd__sedfxtp_1              d_step   de_load slot_sedfxtp_1
xe_low_data_sky130_fd_sc_hd__sedfxtp_1         d_toggle de_load slot_sedfxtp_1

.option method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16
.tran 50p 210n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
run

* Figures whose Q toggles, and figures whose Q holds 0
set toggling = ( e_high_acf_sedff_recirc_1 e_high_acf_sedff_gated_1 e_high_sky130_fd_sc_hd__sdfxtp_1 e_high_sky130_fd_sc_hd__edfxtp_1 e_high_sky130_fd_sc_hd__sedfxtp_1 )
set holding = ( e_low_acf_sedff_recirc_1 e_low_data_acf_sedff_recirc_1 e_low_acf_sedff_gated_1 e_low_data_acf_sedff_gated_1 e_low_sky130_fd_sc_hd__sdfxtp_1 e_low_sky130_fd_sc_hd__edfxtp_1 e_low_data_sky130_fd_sc_hd__edfxtp_1 e_low_sky130_fd_sc_hd__sedfxtp_1 e_low_data_sky130_fd_sc_hd__sedfxtp_1 )

* Windows as 0/1 vectors on the time points: the 8 cycles from edge 2 to
* edge 10, and in them each stretch from a rising edge of CLK to the next
* falling one. Every window edge is a breakpoint of the sources, where no
* current flows, so a masked trapezoid integral loses nothing there.
let vdd_level = v(xe_high_acf_sedff_recirc_1.rail)[0]
let last = length(time) - 1
let measured = (time ge 50e-9) and (time le 210e-9)
let phase = (time - 10e-9) / 20e-9
let clock_high = measured and ((phase - floor(phase)) lt 0.5) and (time lt 210e-9)

* Rail energy plus vdd times the CLK source's charge, per cycle. A source
* that gives current has a negative current in ngspice.
foreach figure $toggling $holding
  let rail_charge = integ(i(v.x{$figure}.vrail) * measured)
  let clock_charge = integ(i(v.x{$figure}.vclock) * clock_high)
  let energy_{$figure} = -1e15 * vdd_level * (rail_charge[last] + clock_charge[last]) / 8
end

* Q averaged from 5 ns to 9 ns after every measured rising edge must lie
* within 10 % of vdd of its rail. Edge k of a toggling figure stores
* D = k mod 2. Any wrong level stops the run with no figure printed.
let wrong = 0
let edge = 2
while edge < 10
  let read_from = 15e-9 + 20e-9 * edge
  let read = (time ge read_from) and (time le read_from + 4e-9)
  let stored = edge - 2 * floor(edge / 2)
  foreach figure $toggling
    let level = mean(v(x{$figure}.q) * read) / mean(read)
    if abs(level - stored * vdd_level) gt 0.1 * vdd_level
      echo "energy: Q of $figure is $&level V after edge $&edge, where $&stored was expected"
      let wrong = wrong + 1
    end
  end
  foreach figure $holding
    let level = mean(v(x{$figure}.q) * read) / mean(read)
    if abs(level) gt 0.1 * vdd_level
      echo "energy: Q of $figure is $&level V after edge $&edge, where 0 was expected"
      let wrong = wrong + 1
    end
  end
  let edge = edge + 1
end
if wrong gt 0
  echo "energy: Q went wrong $&wrong times"
  quit 1
end

foreach figure $toggling $holding
  let value = energy_{$figure}
  echo "$figure = $&value"
end
.endc

.end
