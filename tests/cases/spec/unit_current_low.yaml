# expect: unit_current
name: unit_current_low
kit: ihp-sg13g2
resolution: 6
unary_msbs: 3
unit_current: 0.499 uA
reference_current: 0.998 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
