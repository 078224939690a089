* bitcell_rsnm: read static noise margin of a coupled pair of drawn bitcells (CL = 1), 1.14 V
* Two drawn eggtwin_bitcell (signoff puts in the cell's extracted netlist),
* joined as in the column: the odd row is the leaf turned by 180 degrees (its
* BL and BLB pins swapped), X of each row on the partner's node of the same
* bitline side. Read condition: bitlines held at the rail, the even row's
* wordline high, the odd row's low (a coupling-mode read raises one
* wordline). The same butterfly as benches/rsnm.sp on the schematic, with the
* linked nodes taken as one: curve 1 forces both BL-side nodes (QE, QBO) to
* the sweep and reads the accessed cell's BLB-side node QBE; curve 2 forces
* both BLB-side nodes (QBE, QO) and reads QE. The forcing is a 1 mohm or
* 1 Tohm resistor from the sweep, switched by alterparam, so that both runs
* see the same cells. scripts/snm.py takes the largest square in each lobe
* and reports the worse as snm_coupled_mv.
.param vdd=1.14
.param rfa=1m rfb=1T
.include ../build/xschem/eggtwin_bitcell.spice
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWLE WLE 0 {vdd}
VWLO WLO 0 0
VCL CL 0 {vdd}
VSW SW 0 0
XE BL BLB WLE CL QE QBE QBO VDD 0 eggtwin_bitcell
XO BLB BL WLO CL QO QBO QBE VDD 0 eggtwin_bitcell
RFA1 QE SW {rfa}
RFA2 QBO SW {rfa}
RFB1 QBE SW {rfb}
RFB2 QO SW {rfb}
.dc VSW 0 {vdd} 2m
.control
run
alterparam rfa=1T
alterparam rfb=1m
reset
run
wrdata bfly_coupled.txt dc1.v(qbe) v(qe)
.endc
.end
