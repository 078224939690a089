* model block bench of Eggtwin at one corner: "hold", the coupled pair's
* hold margin against the rail. scripts/model_params.py reads the files
* written below.
*
* Section hold: a pair of cells as in the array (the odd row the leaf turned
* by 180 degrees, X of each row on the partner's node of the same bitline
* side), coupling mode (CL at the rail), both wordlines low, bitlines at the
* rail: the pair holding its word. Butterfly with the linked nodes taken as
* one, at five rails, 0.7 V (the specification's retention rail), 0.6, 0.5,
* 0.4 and 0.3 V, one pair a curve and a rail so that one sweep gives all
* ten curves:
* curve 1 forces both BL-side nodes (QE, QBO) through 1 mohm and reads the
* even row's BLB-side node QBE; curve 2 forces both BLB-side nodes (QBE, QO)
* and reads QE. The sweep S runs 0 to 1 of each rail.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
VSW S 0 0
VH1 H1 0 0.7
BF1 F1 0 V=v(s)*0.7
XA1E H1 H1 0 H1 A1QE A1QBE A1QBO H1 0 eggtwin_bitcell
XA1O H1 H1 0 H1 A1QO A1QBO A1QBE H1 0 eggtwin_bitcell
RA1F1 A1QE F1 1m
RA1F2 A1QBO F1 1m
XB1E H1 H1 0 H1 B1QE B1QBE B1QBO H1 0 eggtwin_bitcell
XB1O H1 H1 0 H1 B1QO B1QBO B1QBE H1 0 eggtwin_bitcell
RB1F1 B1QBE F1 1m
RB1F2 B1QO F1 1m
VH2 H2 0 0.6
BF2 F2 0 V=v(s)*0.6
XA2E H2 H2 0 H2 A2QE A2QBE A2QBO H2 0 eggtwin_bitcell
XA2O H2 H2 0 H2 A2QO A2QBO A2QBE H2 0 eggtwin_bitcell
RA2F1 A2QE F2 1m
RA2F2 A2QBO F2 1m
XB2E H2 H2 0 H2 B2QE B2QBE B2QBO H2 0 eggtwin_bitcell
XB2O H2 H2 0 H2 B2QO B2QBO B2QBE H2 0 eggtwin_bitcell
RB2F1 B2QBE F2 1m
RB2F2 B2QO F2 1m
VH3 H3 0 0.5
BF3 F3 0 V=v(s)*0.5
XA3E H3 H3 0 H3 A3QE A3QBE A3QBO H3 0 eggtwin_bitcell
XA3O H3 H3 0 H3 A3QO A3QBO A3QBE H3 0 eggtwin_bitcell
RA3F1 A3QE F3 1m
RA3F2 A3QBO F3 1m
XB3E H3 H3 0 H3 B3QE B3QBE B3QBO H3 0 eggtwin_bitcell
XB3O H3 H3 0 H3 B3QO B3QBO B3QBE H3 0 eggtwin_bitcell
RB3F1 B3QBE F3 1m
RB3F2 B3QO F3 1m
VH4 H4 0 0.4
BF4 F4 0 V=v(s)*0.4
XA4E H4 H4 0 H4 A4QE A4QBE A4QBO H4 0 eggtwin_bitcell
XA4O H4 H4 0 H4 A4QO A4QBO A4QBE H4 0 eggtwin_bitcell
RA4F1 A4QE F4 1m
RA4F2 A4QBO F4 1m
XB4E H4 H4 0 H4 B4QE B4QBE B4QBO H4 0 eggtwin_bitcell
XB4O H4 H4 0 H4 B4QO B4QBO B4QBE H4 0 eggtwin_bitcell
RB4F1 B4QBE F4 1m
RB4F2 B4QO F4 1m
VH5 H5 0 0.3
BF5 F5 0 V=v(s)*0.3
XA5E H5 H5 0 H5 A5QE A5QBE A5QBO H5 0 eggtwin_bitcell
XA5O H5 H5 0 H5 A5QO A5QBO A5QBE H5 0 eggtwin_bitcell
RA5F1 A5QE F5 1m
RA5F2 A5QBO F5 1m
XB5E H5 H5 0 H5 B5QE B5QBE B5QBO H5 0 eggtwin_bitcell
XB5O H5 H5 0 H5 B5QO B5QBO B5QBE H5 0 eggtwin_bitcell
RB5F1 B5QBE F5 1m
RB5F2 B5QO F5 1m

.control
dc VSW 0 1 0.002
wrdata hold1.txt v(f1) v(a1qbe) v(f1) v(b1qe)
wrdata hold2.txt v(f2) v(a2qbe) v(f2) v(b2qe)
wrdata hold3.txt v(f3) v(a3qbe) v(f3) v(b3qe)
wrdata hold4.txt v(f4) v(a4qbe) v(f4) v(b4qe)
wrdata hold5.txt v(f5) v(a5qbe) v(f5) v(b5qe)
.endc
.end
