current_design suctrak_logic

# HANDSHAKE BUDGET
# Every path from a tick to the next event must settle within the shortest delay_short edge that the
# same die can give at that Liberty corner's process and supply, over -40 C to 85 C and the resistor
# corners, less the 5 % derate: 8.085 ns at ss and 1.08 V (85 C, resistor bcs) against the slow
# Liberty and 4.317 ns at ff and 1.32 V (-40 C, resistor bcs) against the fast one, from
# `signoff sim benches/blocks.toml delay` at the crossings of the shortest handshake. The timing
# script names the corner in budget_corner. The flow repairs both Liberty corners in one session, so
# it takes the tighter fast budget.
if {![info exists ::budget_corner]} {
  set ::budget_corner fast
}
set short_edge_ns [dict get {slow 8.085 fast 4.317} $::budget_corner]
set budget_ns [expr {0.95 * $short_edge_ns}]

# Earliest move of outp, outn and sampled after a tick, counted from the registers that launch req.
# sampled falls only once req has fallen through delay_settle's fast reset edge, and outp and outn
# fall only after that, once strobe falls and the comparator resets. Only settle_fall is credited, its
# shortest at the process of each Liberty corner in the same runs (0.2003 ns at ss, 0.0921 ns at ff),
# less 5 %. The registers' clock-to-output, req's gates and the comparator's reset are left as margin.
set settle_fall_ns [expr {0.95 * [dict get {slow 0.2003 fast 0.0921} $::budget_corner]}]

# DROOP
# The gated rail sags under each tick's charge: 53 to 56 mV at tt, ss_cold and ff_hot and 60 mV at
# the fast crossing at 1.08 V for 2.5 pC a tick (logic_power bench), and the routed logic draws
# about 2.6 pC. The late derate carries a 90 mV droop on top of the 5 %, which makes a path of the
# kit's cells 22.6 % slower at the slow Liberty and 13.6 % slower at the fast one (sizing/droop.py).
set droop_ratio [dict get {slow 1.226 fast 1.136} $::budget_corner]

create_clock -name tick -period $budget_ns [get_ports tick]

set_timing_derate -early 0.95
set_timing_derate -late [expr {1.05 * $droop_ratio}]

# DRIVE AND LOAD
# Each input comes from a kit buffer, and each output drives one kit inverter or buffer.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Once the tree is built, inputs count from the mean arrival of tick at the registers, where the
# chains that move outp, outn and sampled start and where sign-off counts every port budget from.
# Outputs count from the tick port, because the chain that they race closes through step_n and tick.
source /opt/signoff/sdc.tcl
set at_registers [at_mean_arrival tick]

# DECISION AND SETTLING
# A decision or a settled request is itself the event that starts the next tick, so it has one
# delay_short to reach the registers.
set handshake [get_ports {outp outn sampled}]
set_input_delay -max 0 {*}$at_registers $handshake
set_input_delay -min $settle_fall_ns {*}$at_registers $handshake

# SCAN, RESET AND ACK
# scan, rst_n and ack have no timing relation to tick. Each enters exactly one register, and
# elsewhere only asks for a tick through step, so an edge at a tick moves the sequence by one tick
# and never splits it. That register can go metastable, and the handshake's budget to the next tick
# is its time to resolve. Setup gets the budget and hold is held at the registers' own tick edge.
set_input_delay -max 0 {*}$at_registers [get_ports {scan rst_n ack}]
set_input_delay -min 0 {*}$at_registers [get_ports {scan rst_n ack}]

# READY
# ready is the only asynchronous reset. It rises once the rail is up, while step is held low by the
# isolation, so the first tick comes one delay_short after its release. Recovery gets the handshake
# budget and removal is held at the registers' own tick edge.
set_input_delay -max 0 {*}$at_registers [get_ports ready]
set_input_delay -min 0 {*}$at_registers [get_ports ready]

# THRESHOLD AND KEPT VALUES
# threshold is static in use, and keep changes its values only while save is high, when the logic
# does not load them, but nothing in the logic enforces either, so both are timed like scan.
set_input_delay -max 0 {*}$at_registers [get_ports {threshold* kept_*}]
set_input_delay -min 0 {*}$at_registers [get_ports {threshold* kept_*}]

# OUTPUTS
# The code and control outputs, step_n among them, must settle before the chain can answer.
set_output_delay -max 0 -clock tick [all_outputs]
set_output_delay -min 0 -clock tick [all_outputs]
