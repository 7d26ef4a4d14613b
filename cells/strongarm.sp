* strongarm: StrongARM latch comparator with an NAND SR latch on its outputs.
* Ports: vdd vss inp inn clk cmp
*   clk high: evaluate; clk low: precharge (the SR latch holds cmp between decisions)
*   cmp = 1 when v(inp) > v(inn) at clk's rise. Inputs sit at vref = 0.9 V.
.subckt strongarm vdd vss inp inn clk cmp
* tail: 4/0.15, on hard during evaluation
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.2 as=1.2 pd=8.6 ps=8.6
* input pair: 8/0.5 each (4 um2): A_VT/sqrt(WL) = 2.5 mV a device; gate 34 fF against the
* 1 pF cds island (k drops by 3%). Measured offset: 3.7 mV sigma (30 samples, tt), far above
* the 0.14 mV (0.3 mV / k) the calibration needs: an auto-zeroed preamp must come in front.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6
XM2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6
* cross-coupled latch: nfet 2/0.3, pfet 4/0.3 (L above minimum for matching)
XM3 o1 o2 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM4 o2 o1 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
XM5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3
XM6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3
* precharge of the outputs and of the pair's drains to vdd while clk is low
XM7 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM8 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM9 d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM10 d2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
* output buffers (equal loads on o1/o2), then a NAND SR latch: o1 falls when inp > inn
Xb1 o1 s1 vdd vss strongarm_inv
Xb2 o2 s2 vdd vss strongarm_inv
Xb3 s1 s1b vdd vss strongarm_inv
Xb4 s2 s2b vdd vss strongarm_inv
Xn1 s1b qb q vdd vss strongarm_nand2
Xn2 s2b q qb vdd vss strongarm_nand2
Xb5 qb cmp vdd vss strongarm_inv wn=1 wp=2
.ends strongarm

.subckt strongarm_inv a y vdd vss wn=0.65 wp=1.3
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends strongarm_inv

.subckt strongarm_nand2 a b y vdd vss
XMna y a x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends strongarm_nand2
