# Liberty values known to be optimistic (the shipped tt Liberty at 890bd96, issue 35): the
# project's bench run at each must fail, as it must for any shipped value on the wrong side of
# the circuit's boundary (tests/test_lib_cases.py). Same fields as ../shared/cases/c-lib-constraints.
cases:
  - id: lat2p_d1_hold_rise_swapped_edge     # the falling data edge's hold, shipped as the rising one's
    cell: tos_lat2p_1
    entry: {pin: D1, related_pin: C1, timing_type: hold_falling, table: rise_constraint}
    point: {related_pin_transition: 0.5, constrained_pin_transition: 0.5}
    value: -0.4279
  - id: sff_d_setup_fall_value_only         # judged on the value alone: a late capture passed
    cell: tos_sff_1
    entry: {pin: D, related_pin: CLK, timing_type: setup_rising, table: fall_constraint}
    point: {related_pin_transition: 0.01, constrained_pin_transition: 0.01}
    value: 0.002
  - id: sff_clk_mpw_high_one_polarity       # the pulse that writes a 1; writing a 0 needs longer
    cell: tos_sff_1
    entry: {pin: CLK, timing_type: min_pulse_width, table: rise_constraint}
    point: {related_pin_transition: 0.01}
    value: 0.1397
  - id: sff_si_capacitance_port_closed      # SI with LA's port closed; open, it loads 5 x more
    cell: tos_sff_1
    entry: {pin: SI, attribute: capacitance}
    value: 0.0014862
