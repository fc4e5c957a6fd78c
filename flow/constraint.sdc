# ==============================================================================
# constraint.sdc : clocks, ports and crossings of the conversion logic
# ==============================================================================
# flow/flow.py passes the clock period and the cell count from the design's numbers
set clk_period $::env(CORVID_CLOCK_PERIOD_NS)
set cells      $::env(CORVID_CELLS)

# ------------------------------------------------------------------ clocks
create_clock -name clk -period $clk_period [get_ports clk]

# jitter allowance
set_clock_uncertainty 0.03 [get_clocks clk]

# Each comparator output clocks its own capture through the AND with armed.
# Its period bounds a comparator that fires again within one count, the
# fastest that the hit register must still hold off.
set strobes {}
for {set cell 0} {$cell < $cells} {incr cell} {
    create_clock -name strobe$cell -period $clk_period [get_ports "cmp\[$cell\]"]
    lappend strobes strobe$cell
}

# ------------------------------------------------------------------ derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------ ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp[*]}]
set_load 0.020 [get_ports {pwr_en ramp_rst}]
set_load 0.010 [get_ports {eoc fired[*] code[*]}]

# rst_n is asserted at any time but released on a clock edge
set_input_delay -clock clk -max 0.25 [get_ports rst_n]
set_input_delay -clock clk -min 0.05 [get_ports rst_n]

# en is asynchronous and enters a two-flop synchroniser, so only its wire to
# the first stage is bounded, by one period, and it has no hold check
set_input_delay -clock clk 0 [get_ports en]
set_false_path -hold -from [get_ports en]

set_output_delay -clock clk -max 0.25 [get_ports eoc]
set_output_delay -clock clk -min 0.0  [get_ports eoc]

# pwr_en and ramp_rst only drive level shifters, which no clock samples, so
# they need only settle within the period
set_output_delay -clock clk 0 [get_ports {pwr_en ramp_rst}]

# code and fired are read after eoc has risen. The last capture comes before
# armed falls, at the clock edge that raises eoc, so they have settled within
# a period of it, and they come from clocks other than clk.
set_false_path -to [get_ports {code[*] fired[*]}]

# ------------------------------------------------------------------ crossings
# The captures sample the Gray bus at a comparator's edge, asynchronous to clk.
# Only one bit changes per count, so a capture is off by one count at most, as
# long as the bus bits reach it together. That spread is measured by the flow
# bench on the routed block, and the bus keeps a bound of one period here.
set capture_data  [all_registers -clock [get_clocks $strobes] -data_pins]
set capture_clear [all_registers -clock [get_clocks $strobes] -async_pins]

set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to $capture_data
set_false_path -hold -from [get_clocks clk] -to $capture_data

# preset falls one period before armed rises, and armed reaches a capture's
# clock pin through its AND and the strobe tree no sooner than armed_to_strobe
# after its own clock edge (the flow bench checks this on the routed block),
# so the captures' clear must end within a period and that delay. rst_n clears
# armed as well, so no strobe can meet its release, and the captures are
# cleared again before every count.
set armed_to_strobe 0.25
set_false_path -from [get_ports rst_n] -to $capture_clear
set_max_delay [expr {$clk_period + $armed_to_strobe}] -ignore_clock_latency \
    -from [get_clocks clk] -to $capture_clear
set_false_path -hold -from [get_clocks clk] -to $capture_clear

# armed gates the comparator edge by design: a comparator already high when
# armed rises captures Gray 0, which the bus holds for a period after it
set_false_path -from [get_clocks clk] -through [get_pins {armed*/Q}] -to [get_clocks $strobes]
