# We build no clock tree. The CLK pin drives 21 flops and five gates, and every buffer level
# would add its delay to each output's time after CLK, which the macro budgets tightly.
set_cts_config -skip_nets {CLK clk_late}
