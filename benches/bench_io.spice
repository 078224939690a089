* eggtwin_bench_io: the macro in its bench surroundings. The supply current of
* each block is measured by a 0 V source: VMA array, VMD decoder and timing
* chain, VMC control, VMS slices. CLK comes through 50 ohm; CE, WE, A and D are launched by
* kit flip-flops on CLK rise, fed through 1 kohm, and held at 0 by their reset
* for the first 8 ns (SRSTB), so that the macro's first clock edge captures an
* idle cycle; CL comes through 1 kohm.
* Each Q drives a kit flip-flop's D and 10 fF.
.subckt eggtwin_bench_io SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB
VMA SVDD VDDA 0
VMD SVDD VDDD 0
VMC SVDD VDDC 0
VMS SVDD VDDS 0
VBIO SVDD VIO 0
RCLK SCLK CLK 50
RCL SCL CL 1k
RRST SRSTB RSTB 1k
XDUT CLK CE WE CL A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 VDDA VDDD VDDC VDDS 0 eggtwin_macro
RCE SCE NCE 1k
XLCE CLK NCE RSTB 0 0 VIO VIO CE sky130_fd_sc_hd__dfrtp_1
RWE SWE NWE 1k
XLWE CLK NWE RSTB 0 0 VIO VIO WE sky130_fd_sc_hd__dfrtp_1
RA5 SA5 NA5 1k
XLA5 CLK NA5 RSTB 0 0 VIO VIO A5 sky130_fd_sc_hd__dfrtp_1
RA4 SA4 NA4 1k
XLA4 CLK NA4 RSTB 0 0 VIO VIO A4 sky130_fd_sc_hd__dfrtp_1
RA3 SA3 NA3 1k
XLA3 CLK NA3 RSTB 0 0 VIO VIO A3 sky130_fd_sc_hd__dfrtp_1
RA2 SA2 NA2 1k
XLA2 CLK NA2 RSTB 0 0 VIO VIO A2 sky130_fd_sc_hd__dfrtp_1
RA1 SA1 NA1 1k
XLA1 CLK NA1 RSTB 0 0 VIO VIO A1 sky130_fd_sc_hd__dfrtp_1
RA0 SA0 NA0 1k
XLA0 CLK NA0 RSTB 0 0 VIO VIO A0 sky130_fd_sc_hd__dfrtp_1
RD3 SD3 ND3 1k
XLD3 CLK ND3 RSTB 0 0 VIO VIO D3 sky130_fd_sc_hd__dfrtp_1
RD2 SD2 ND2 1k
XLD2 CLK ND2 RSTB 0 0 VIO VIO D2 sky130_fd_sc_hd__dfrtp_1
RD1 SD1 ND1 1k
XLD1 CLK ND1 RSTB 0 0 VIO VIO D1 sky130_fd_sc_hd__dfrtp_1
RD0 SD0 ND0 1k
XLD0 CLK ND0 RSTB 0 0 VIO VIO D0 sky130_fd_sc_hd__dfrtp_1
XCQ3 CLK Q3 0 0 VIO VIO QL3 sky130_fd_sc_hd__dfxtp_1
XCQ2 CLK Q2 0 0 VIO VIO QL2 sky130_fd_sc_hd__dfxtp_1
XCQ1 CLK Q1 0 0 VIO VIO QL1 sky130_fd_sc_hd__dfxtp_1
XCQ0 CLK Q0 0 0 VIO VIO QL0 sky130_fd_sc_hd__dfxtp_1
CQ3 Q3 0 10f
CQ2 Q2 0 10f
CQ1 Q1 0 10f
CQ0 Q0 0 10f
.ends
