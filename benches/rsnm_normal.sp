* rsnm_normal: read static noise margin of a cell in normal mode (CL = 0) at both ends of the normal-mode rail
* One pair of cells as in the array (the odd row is the leaf turned by 180
* degrees, X of each row on the partner's node of the same bitline side), the
* links off. Read condition at vddn: bitlines held at vddn, the even row's
* wordline at vddn, the odd row's low (a normal-mode read raises one
* wordline). Butterfly of the accessed cell: curve 1 forces its BL-side node
* QE and reads its BLB-side node QBE; curve 2 forces QBE and reads QE. The
* forcing is a 1 mohm or 1 Tohm resistor from the sweep, switched by
* alterparam, so that every run sees the same cells (the same mismatch draw).
* The partner's nodes are left free (its links are off).
* Both ends of the rail in one run, the same cells: vddn = 1.98 V
* (bfly_normal_hi.txt) and 1.62 V (bfly_normal_lo.txt), whatever vddn the
* corner sets. scripts/snm.py takes the largest square in each lobe and
* prints both lobes and the worse (snm_normal_hi_mv, snm_normal_lo_mv); the
* rows rsnm_normal and rsnm_normal_low take mean - 3 sigma over the mismatch
* samples.
.param vddn=1.98
.param rfa=1m rfb=1T
.include ../build/xschem/eggtwin_bitcell.spice
VDD VDD 0 {vddn}
VBL BL 0 {vddn}
VBLB BLB 0 {vddn}
VWLE WLE 0 {vddn}
VWLO WLO 0 0
VCL CL 0 0
VSW SW 0 0
XE BL BLB WLE CL QE QBE QBO VDD 0 eggtwin_bitcell
XO BLB BL WLO CL QO QBO QBE VDD 0 eggtwin_bitcell
RFA QE SW {rfa}
RFB QBE SW {rfb}
.dc VSW 0 {vddn} 2m
.control
* the upper end of the rail
alterparam vddn=1.98
reset
run
alterparam rfa=1T
alterparam rfb=1m
reset
run
wrdata bfly_normal_hi.txt dc1.v(qbe) v(qe)
* the lower end, the same cells
alterparam vddn=1.62
alterparam rfa=1m
alterparam rfb=1T
reset
run
alterparam rfa=1T
alterparam rfb=1m
reset
run
wrdata bfly_normal_lo.txt dc3.v(qbe) v(qe)
.endc
.end
