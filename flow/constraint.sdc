# ---------------------------------------------------------------------------
# mdac_ctrl: timing constraints (the kit's stock OpenROAD flow, OpenSTA)
# ---------------------------------------------------------------------------
# p2 at 50 MHz clocks the stage-code register on its fall; trim_ld is the trim
# register's own slow strobe. The two are asynchronous to each other.

current_design mdac_ctrl

# ---- clocks ----------------------------------------------------------------
set p2_period   20.0                                    ;# ns, 50 MS/s
set ld_period   1000.0                                  ;# ns, trim strobe at 1 MHz at most
create_clock -name p2      -period $p2_period -waveform {0 10} [get_ports p2]
create_clock -name trim_ld -period $ld_period [get_ports trim_ld]
set_clock_groups -asynchronous -group p2 -group trim_ld
set_clock_uncertainty 0.2 [all_clocks]                  ;# jitter and clock-phase skew

# ---- inputs ----------------------------------------------------------------
# dh, dl settle after p1's fall, around p2's rise: 5 ns after it leaves
# the comparator's slowest decision with margin; the next change comes a
# period later. rst_n is released with the same timing.
set_input_delay -clock p2 -max 5.0 [get_ports {dh dl rst_n}]
set_input_delay -clock p2 -min 0.0 [get_ports {dh dl rst_n}]
# trim_in is set up well before the strobe, held well after it
set_input_delay -clock trim_ld -max [expr 0.2 * $ld_period] [get_ports {trim_in[*] rst_n}] -add_delay
set_input_delay -clock trim_ld -min 0.0 [get_ports {trim_in[*] rst_n}] -add_delay
set_input_transition 0.2 [all_inputs]                   ;# kit-gate edges

# ---- outputs ---------------------------------------------------------------
# d is read half a period after p2's fall (the back end's alignment register)
set_output_delay -clock p2 -clock_fall -max [expr 0.5 * $p2_period] [get_ports {d[*]}]
set_output_delay -clock p2 -clock_fall -min 0.0 [get_ports {d[*]}]
set_output_delay -clock trim_ld -max [expr 0.2 * $ld_period] [get_ports {trim[*]}]
set_output_delay -clock trim_ld -min 0.0 [get_ports {trim[*]}]
set_load 0.02 [all_outputs]                             ;# pF: reference switch gates and wire

# ---- on-chip variation -----------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
