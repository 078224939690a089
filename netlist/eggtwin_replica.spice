* eggtwin_replica: the replica bitline that starts the sense-enable chain
* (design review R9). A line RBL of sixteen cells, as a column's bitline,
* with its precharge; the eight even-row cells are the replica row's cells
* (their wordline RWL, raised in reads only), each storing 0 on its
* BL-side node by its wiring (QB tied to the rail), so each pulls RBL down
* when RWL rises; the odd-row cells are turned by 180 degrees as in the
* array and hold 0 on their BL-side node (Q tied to the rail), and the
* links (CL) join each pair's BL-side nodes as in the array. So in coupling
* mode each replica read sees two pull-downs against one access device, as
* a coupled pair does, and in normal mode one: the replica follows both
* modes. Eight cells on one line's load discharge it about eight times
* faster than a read cell its bitline; the detector (eggtwin_delay) fires
* at about |Vtp| below the rail, when the data lines have split by about
* 150 mV. The cells are the array's own bitcell (drawn and extracted).
* BLB of every replica cell is tied to the rail (no second line).
.subckt eggtwin_replica RWL CL PREB RBL VDD VSS
XR0 RBL VDD RWL CL RQ0 VDD RQB1 VDD VSS eggtwin_bitcell
XR1 VDD RBL VSS CL VDD RQB1 VDD VDD VSS eggtwin_bitcell
XR2 RBL VDD RWL CL RQ2 VDD RQB3 VDD VSS eggtwin_bitcell
XR3 VDD RBL VSS CL VDD RQB3 VDD VDD VSS eggtwin_bitcell
XR4 RBL VDD RWL CL RQ4 VDD RQB5 VDD VSS eggtwin_bitcell
XR5 VDD RBL VSS CL VDD RQB5 VDD VDD VSS eggtwin_bitcell
XR6 RBL VDD RWL CL RQ6 VDD RQB7 VDD VSS eggtwin_bitcell
XR7 VDD RBL VSS CL VDD RQB7 VDD VDD VSS eggtwin_bitcell
XR8 RBL VDD RWL CL RQ8 VDD RQB9 VDD VSS eggtwin_bitcell
XR9 VDD RBL VSS CL VDD RQB9 VDD VDD VSS eggtwin_bitcell
XR10 RBL VDD RWL CL RQ10 VDD RQB11 VDD VSS eggtwin_bitcell
XR11 VDD RBL VSS CL VDD RQB11 VDD VDD VSS eggtwin_bitcell
XR12 RBL VDD RWL CL RQ12 VDD RQB13 VDD VSS eggtwin_bitcell
XR13 VDD RBL VSS CL VDD RQB13 VDD VDD VSS eggtwin_bitcell
XR14 RBL VDD RWL CL RQ14 VDD RQB15 VDD VSS eggtwin_bitcell
XR15 VDD RBL VSS CL VDD RQB15 VDD VDD VSS eggtwin_bitcell
* three precharges: the replica line swings fully in every read (a bitline
* only to about 0.4 V below the rail, cut at SAE), and SAE is reset only once
* the line is back: with one, the line took 13 ns to recharge at sf, 0 C,
* 0.97 V (the model's block bench) and the next read found SAE still high
XPRE RBL VDD PREB VDD eggtwin_precharge
XPRE2 RBL VDD PREB VDD eggtwin_precharge
XPRE3 RBL VDD PREB VDD eggtwin_precharge
.ends
