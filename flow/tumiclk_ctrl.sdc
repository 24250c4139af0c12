# tumiclk_ctrl constraints, in ps and fF
current_design tumiclk_ctrl

# clocks
# div_ck is the ring divided by N. The band search can visit every band, and the top band divided
# by 14 runs at 918 MHz at the fast corner, so the divider domain is timed at 1 GHz. pclk is timed
# at 200 MHz, the fastest APB clock the block supports.
create_clock -name ref_ck -period 2500 [get_ports ref_ck]
create_clock -name div_ck -period 1000 [get_ports div_ck]
create_clock -name pclk -period 5000 [get_ports pclk]
set_clock_uncertainty 25 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# latch and comparator decisions
# bb0 to bb2 come from the StrongARM latches clocked by samp_ck, and dec from dutydet's comparator
# clocked by ref_ck. Each changes once a cycle, shortly after the rising ref_ck edge, and holds
# until the next one, where a single flop samples it. The analog side is given 500 ps from the edge
# for the samp_ck path and the decision.
set_input_delay -clock ref_ck -max 500 [get_ports {bb0 bb1 bb2 dec}]
set_input_delay -clock ref_ck -min 40 [get_ports {bb0 bb1 bb2 dec}]

# reset
# rst_n is released by the chip's reset synchroniser on ref_ck, and presetn by the APB reset on
# pclk.
set_input_delay -clock ref_ck -max 500 [get_ports rst_n]
set_input_delay -clock ref_ck -min 40 [get_ports rst_n]
set_input_delay -clock pclk -max 2000 [get_ports presetn]
set_input_delay -clock pclk -min 50 [get_ports presetn]

# APB
set_input_delay -clock pclk -max 2000 [get_ports {paddr* psel penable pwrite pwdata*}]
set_input_delay -clock pclk -min 50 [get_ports {paddr* psel penable pwrite pwdata*}]
set_output_delay -clock pclk -max 2000 [get_ports prdata*]
set_output_delay -clock pclk -min 0 [get_ports prdata*]

# codes, trims and status
# The ring, pulsegen and the output buffer take the codes through their own buffers and need them
# settled well ahead of the next pulse. fall leaves on the falling ref_ck edge and has half a cycle.
set ref_outputs [get_ports {cen* fine* frac* inj_en fall dly* nsel* chop up* dn* lock lol err lost
                            cal_done cal_end duty_done duty_err ctrl_state* band* count*}]
set_output_delay -clock ref_ck -max 500 $ref_outputs
set_output_delay -clock ref_ck -min 0 $ref_outputs

# preset pins
# The override pins are static. They are read in the first ref_ck cycle after reset and must be
# steady before rst_n is released.
set_false_path -from [get_ports {ovr_en ovr_locked ovr_hold ovr_band* ovr_fine* ovr_frac* ovr_dly*
                                 ovr_fall}]

# reset release in the divider domain
# rst_n is released on ref_ck, unrelated to div_ck. The divider's counters run free and only their
# differences are read, so a flop that leaves reset a div_ck cycle late costs one count, which the
# logic reads as a one-count misread.
set_false_path -from [get_ports rst_n] -to [get_clocks div_ck]

# Gray counts
# The divider count crosses into ref_ck and the reference edge count into div_ck, each as a Gray
# code through two flops. Bounding the path to one div_ck period keeps the bits of a code from
# arriving a cycle apart, so the far side reads either the old count or the new one.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_ck] -to [get_cells {u_count.sync1*}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks ref_ck] -to [get_cells {u_watchdog.u_sync.meta*}]
set_false_path -hold -from [get_clocks div_ck] -to [get_cells {u_count.sync1*}]
set_false_path -hold -from [get_clocks ref_ck] -to [get_cells {u_watchdog.u_sync.meta*}]

# watchdog flag
# stopped enters ref_ck and pclk through two-flop synchronisers. It also gates lock and sets lol
# on the output pins directly, so a stopped reference shows without a ref_ck edge, and whatever
# reads those pins synchronises them.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_ck] \
    -to [get_cells {u_stopped_sync.meta* u_regs.u_stopped.meta*}]
set_false_path -hold -from [get_clocks div_ck] -to [get_cells {u_stopped_sync.meta* u_regs.u_stopped.meta*}]
set_false_path -from [get_clocks div_ck] -to [get_ports {lock lol}]

# APB handshakes
# req and ack are toggles through two-flop synchronisers. Each hold register is still from the
# toggle of req until the receiver has loaded it, two receiving cycles later at least, so its paths
# need only arrive within one receiving cycle.
set_max_delay 2500 -ignore_clock_latency -from [get_clocks pclk] \
    -to [get_cells {u_regs.u_control_req.meta* u_regs.u_status_ack.meta*}]
set_max_delay 5000 -ignore_clock_latency -from [get_clocks ref_ck] \
    -to [get_cells {u_regs.u_status_req.meta* u_regs.u_control_ack.meta*}]
set_max_delay 2500 -ignore_clock_latency -from [get_cells {u_regs.control_hold*}] -to [get_clocks ref_ck]
set_max_delay 5000 -ignore_clock_latency -from [get_cells {u_regs.status_hold*}] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] \
    -to [get_cells {u_regs.u_control_req.meta* u_regs.u_status_ack.meta*}]
set_false_path -hold -from [get_clocks ref_ck] \
    -to [get_cells {u_regs.u_status_req.meta* u_regs.u_control_ack.meta*}]
set_false_path -hold -from [get_cells {u_regs.control_hold*}] -to [get_clocks ref_ck]
set_false_path -hold -from [get_cells {u_regs.status_hold*}] -to [get_clocks pclk]
