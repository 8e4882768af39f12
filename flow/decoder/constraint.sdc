# Decoder timing budget
current_design lagrim_dec

# A virtual clock sets the budget from the code pins to the bank lines. An off bank branch
# returns to the tank mean through 50 kohm and about 0.2 pF (tau near 10 ns), so 2 ns in the
# decoder, a fifth of that, leaves the code step's settling to the bank.
create_clock -name code -period 2.0
set_input_delay 0 -clock code [all_inputs]
set_output_delay 0 -clock code [all_outputs]

# pins through the bench's 1 kohm with 0.1 ns edges
set_input_transition 0.1 [all_inputs]

# Each line drives six bank switch gates, 0.31 pF for t7 (W=41 L=0.15, ngspice at tt), taken
# for every line with some wire.
set_load 0.35 [all_outputs]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
