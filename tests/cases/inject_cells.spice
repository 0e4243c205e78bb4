* A hand-written netlist for the tests of scripts/inject_fault.py (tests/test_inject_fault.py), in the form
* that xschem writes: kit MOS with their parameters on continuation lines, a kit MIM, a plain resistor and a
* subcircuit instance (neither a kit device). cell_a and cell_b both hold an XM1; cell_c is left out of the
* tests' --list.
.subckt cell_a VDD VSS IN OUT BIAS SRC
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 OUT BIAS SRC VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=2 ad='W*0.29'
+ as='W*0.29' mult=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
R1 BIAS VSS 10k
.ends

.subckt cell_b VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=1 m=1
xa VDD VSS A Y Y VSS VDD cell_a
.ends

.subckt cell_c VDD VSS A Y
XM7 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
