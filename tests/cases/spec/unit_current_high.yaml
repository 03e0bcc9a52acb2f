# expect: unit_current
name: unit_current_high
kit: ihp-sg13g2
resolution: 6
unary_msbs: 3
unit_current: 50.01 uA
reference_current: 100.02 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
