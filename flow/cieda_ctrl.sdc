# cieda_ctrl: timing constraints of Cieda's control logic. ASAP7: times in ps, loads in fF.
# Read by the stock flow from synthesis to routing, and by flow/run.sh when it times the routed
# block at the slow and fast corners. Budgets follow the architecture (Blocks and ports;
# Sequence and band search) and the design review (R7, R12).

set sdc_version 2.1

# A constraint that names objects stops the run when one name matches nothing.
proc cieda_must {what objects} {
  if {[llength $objects] == 0} { error "cieda_ctrl.sdc: $what matches nothing" }
  return $objects
}
proc cieda_ports {patterns} {
  set found {}
  foreach pattern $patterns { lappend found {*}[cieda_must "port $pattern" [get_ports -quiet $pattern]] }
  return $found
}

# ---- Numbers ----
set fref_max_ghz     1.2                                   ;# GHz, highest reference
set t_ref_ps         [expr {1000.0 / $fref_max_ghz}]       ;# ps, T = 833.3
set clk_l_period_ps  [expr {floor(4 * $t_ref_ps)}]         ;# ps, clk_l = fref / 4: 4 T = 3333.3, rounded down to 3333
set derate_pct       5                                     ;# %, on-chip variation, early and late, on cells and nets
set duty_min_pct     40                                    ;# %, least reference duty cycle (the architecture)
set refdet_min_ps    3300                                  ;# ps, ref_ok falls no sooner than this after the last reference edge (refdet)
set div4_ps          75                                    ;# ps, reference pin edge to clk_l at this block's pin (div4 at ss: see arm)
set edge_ps          20                                    ;# ps, the analog side's input edges (the common conventions); a level settles half an edge after its midpoint
set inv_in_ff        0.64                                  ;# fF, an INVx1 input (the kit's LVT Liberty, pin A, typical)
set route_ff_per_um  0.18                                  ;# fF/um, the platform's signal wire (its setRC)
set out_gates        4                                     ;# inv-sized gate inputs that one output drives in the analog blocks, at most
set out_route_um     20                                    ;# um of route from this block's edge to them, at most
set out_load_ff      [expr {$out_gates * $inv_in_ff + $out_route_um * $route_ff_per_um}]  ;# fF, 6.2
set driver_cell      BUFx2_ASAP7_75t_L                     ;# stands for the analog blocks' small output inverters (the flow uses the LVT cells)

# ---- Clocks ----
# clk_l: the logic's clock, fref / 4 from the transistor divider (150 to 300 MHz).
create_clock -name clk_l -period $clk_l_period_ps [cieda_ports clk_l]

# ref_ok (the missing-edge detector's output): its fall clocks lost_q, the one flop that records
# that the loop was locked when the reference was lost (lost_d = lost_q | locked_q, R7). It is an
# event, not a periodic clock: ref_ok falls at most once between resets, so the period only times
# lost_q keeping its own value, and one logic period serves. Its fall comes at half the period.
# The same fall clears locked_q within a few gates (rst_n & ref_ok clears both flops of the core
# reset synchroniser at once), so lost_q's capture is a hold race through clear arcs; the timer
# leaves those arcs out, and flow/run.sh times the race with them enabled.
create_clock -name ref_ok -period $clk_l_period_ps [cieda_ports ref_ok]

# ---- On-chip variation: 5 % early and late, on cell and net delays, data and clock paths ----
set_timing_derate -early -cell_delay [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  -cell_delay [expr {1.0 + $derate_pct / 100.0}]
set_timing_derate -early -net_delay  [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  -net_delay  [expr {1.0 + $derate_pct / 100.0}]

# ---- Drivers and loads ----
set_driving_cell -lib_cell $driver_cell -pin Y [all_inputs]
set_load $out_load_ff [all_outputs]

# Every data input carries a zero input delay on clk_l only so that its paths are clocked (no
# input is left unclocked for the timer); the bounds below replace its setup check.

# ---- Inputs from the analog side: asynchronous, each into a two-flop synchroniser ----
# early, win_ok, vhi, vlo, vih, vil change at any time relative to clk_l; a late arrival only moves
# the sample by one logic cycle, which the two-sample decisions absorb. They keep a bound so that
# placement cannot stretch them: a quarter of a logic period from the pin to the first
# synchroniser flop, clock latency ignored, and no hold check.
set analog_inputs [cieda_ports {early win_ok vhi vlo vih vil}]
set async_in_ps   [expr {$clk_l_period_ps / 4}]            ;# ps, 833
set_input_delay 0 -clock clk_l $analog_inputs
set_max_delay $async_in_ps -ignore_clock_latency -from $analog_inputs
set_false_path -hold -from $analog_inputs

# ---- Configuration inputs: quasi-static ----
# cfg_* come from a register bank that the system writes while the loop is held in reset or
# before a restart; the logic samples them only in RESET (its header). They keep a one-period
# bound to every register they reach, clock latency ignored, and no hold check.
set cfg_inputs [cieda_ports {cfg_mode[*] cfg_band[*] cfg_icp[*] cfg_lockcnt[*]}]
set_input_delay 0 -clock clk_l $cfg_inputs
set_max_delay $clk_l_period_ps -ignore_clock_latency -from $cfg_inputs
set_false_path -hold -from $cfg_inputs

# ---- Resets: assert asynchronously, release through two-flop synchronisers ----
# rst_n (and ref_ok, through rst_n & ref_ok) reaches only the clear pins of the two reset
# synchronisers. Both flops of each are cleared, and the second samples the first, so a release
# near the clock edge only decides the cycle of release: recovery keeps the quarter-period bound
# of the other asynchronous inputs, clock latency ignored, and removal is not checked.
set_input_delay 0 -clock clk_l [cieda_ports rst_n]
set_max_delay $async_in_ps -ignore_clock_latency -from [cieda_ports rst_n]
set_false_path -hold -from [cieda_ports rst_n]

# ---- Between clk_l and ref_ok ----
# clk_l to ref_ok: locked_q into lost_q's D, and the status reset into lost_q's clear. When
# ref_ok falls, the reference has been gone for refdet_min_ps, so clk_l's last edge came at least
# refdet_min_ps - div4_ps earlier: that is the bound (clock latency ignored). No hold check: the
# clk_l side is frozen when ref_ok falls.
set_max_delay [expr {$refdet_min_ps - $div4_ps}] -ignore_clock_latency \
  -from [get_clocks clk_l] -to [get_clocks ref_ok]
set_false_path -hold -from [get_clocks clk_l] -to [get_clocks ref_ok]
# ref_ok to clk_l: ref_ok into the core reset synchroniser's clear (through rst_n & ref_ok), which
# keeps the bound of rst_n; and lost_q into the lol output (below). Both act while clk_l is
# stopped. No hold or removal check.
set_max_delay $async_in_ps -ignore_clock_latency \
  -from [get_clocks ref_ok] -to [cieda_must "clk_l registers" [all_registers -clock clk_l]]
set_false_path -hold -from [get_clocks ref_ok] -to [get_clocks clk_l]

# ---- Outputs ----
set level_ps     [expr {$clk_l_period_ps / 2}]             ;# ps, 1666: a level output settles within this of clk_l
set level_out_ps [expr {$clk_l_period_ps - $level_ps}]     ;# ps, 1666: its output delay
# arm: it must settle within T / 4 of the reference edge, leaving T / 2 before tap 6 samples it at
# 3 T / 4 (the design review R12). That edge is tap 0's: tap 6 is six stages after it. Tap 0 is
# the reference through the input dummy stage, one stage delay d after the reference pin that
# clocks div4, and d is least at coarse lock with the least duty (8 d = 2 x duty x T, 0.8 T at
# 40 %; a band too fast to reach coarse lock, which only manual mode arms, aside). div4 is a
# ripple of two flops that drives this block's clock root directly: a hand run at ss (0.665 V,
# 125 C, 1.2 GHz) into 3 fF (the BUFx12f root's 2.2 fF and its route) gave 70 ps from the
# reference's midpoint to clk_l's; div4_ps keeps 5 ps over that. From this block's clk_l pin the
# logic therefore has
#   d + T / 4 - div4_ps - edge_ps / 2 = 83.3 + 208.3 - 75 - 10 = 206 ps
# for the clock tree, the flop and the output driver; the output delay is the rest of the period.
set d_min_ps   [expr {2 * $duty_min_pct / 100.0 * $t_ref_ps / 8}]                      ;# ps, 83.3
set arm_ps     [expr {floor($d_min_ps + $t_ref_ps / 4 - $div4_ps - $edge_ps / 2.0)}]   ;# ps, 206
set_output_delay [expr {$clk_l_period_ps - $arm_ps}] -max -clock clk_l [cieda_ports arm]
set_output_delay 0 -min -clock clk_l [cieda_ports arm]
# The other outputs are levels: the analog controls (vctl_rst, coarse_en, fine_en, band, icp) and
# the status (locked, lol, cal_fail, state). Each settles within half a logic period of clk_l,
# which leaves the other half for the analog side to answer before the next sample; each changes
# only after the edge (-min 0).
set level_outputs [cieda_ports {vctl_rst coarse_en fine_en band[*] icp[*] locked lol cal_fail state[*]}]
set_output_delay $level_out_ps -max -clock clk_l $level_outputs
set_output_delay 0 -min -clock clk_l $level_outputs
# lost_q to lol crosses from ref_ok: lol too settles within level_ps of ref_ok's fall. A path
# delay to an output counts the output delay as well, hence their sum.
set_max_delay [expr {$level_ps + $level_out_ps}] -ignore_clock_latency \
  -from [get_clocks ref_ok] -to [cieda_ports lol]
# The analog benches drive these pins with edge_ps edges (10 to 90 %): the outputs match them.
set_max_transition $edge_ps [all_outputs]
