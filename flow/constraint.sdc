# guash_seq constraints for the stock flow. Only the clock (ckd) and the asynchronous start (test) are named;
# every other input is a latch output and every output drives the analog blocks, so added or renamed
# ports are constrained without editing this file.
current_design guash_seq

# ckd: the buffered hold phase P2, 50 MHz; it rises at the start of every hold. 0.2 ns of setup
# uncertainty for the clock generator's jitter and the P2 buffer's spread, 0.05 ns for hold.
set period 20.0
create_clock -name ckd -period $period [get_ports ckd]
set_clock_uncertainty -setup 0.2 [get_clocks ckd]
set_clock_uncertainty -hold 0.05 [get_clocks ckd]

set clk_port  [get_ports ckd]
set test_port [get_ports test]
set latch_ins [list]
foreach p [all_inputs] {
  if {[get_name $p] ne "ckd" && [get_name $p] ne "test"} { lappend latch_ins $p }
}

# Every input is driven by a small logic gate on the analog side; every output drives a switch driver or
# a flag pin, a few tens of fF (the flags' bench load is 20 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.03 [all_outputs]

# 5 % derate on cells and nets, early and late, at both corners.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Latch outputs (qa, qan, qb, qbn and any like them): the StrongARM latches are strobed in the track half
# (ckd low, 10-20 ns into the period) and settle by 12 ns; they are read at the next ckd rising edge.
# Earliest change: 10 ns, when the track starts.
set_input_delay -clock ckd -max 12.0 $latch_ins
set_input_delay -clock ckd -min 10.0 $latch_ins

# Outputs change just after a ckd rising edge (early in the hold). The strobe enable must be steady before
# the strobe in the following track (10 ns after the edge); the sampler re-latches tstep at the next P2
# edge. Required by 10 ns into the period; held at least until the launching edge itself.
set_output_delay -clock ckd -max 10.0 [all_outputs]
set_output_delay -clock ckd -min 0.0 [all_outputs]

# test comes from the tester, asynchronous to ckd: it clears the reset synchroniser at once, is
# synchronised by two flops on ckd, and gates the outputs. Its paths keep a bound of one period,
# without clock latency, and no hold check (no clock edge relates to it). The input delay of 0 only
# gives the port a clock so that every input is constrained; the bound below replaces its setup check.
set_input_delay -clock ckd 0.0 $test_port
set_max_delay -ignore_clock_latency $period -from $test_port
set_false_path -hold -from $test_port
