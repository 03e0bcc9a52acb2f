# expect: unit_current
name: missing_unit_current
kit: ihp-sg13g2
resolution: 6
unary_msbs: 3
reference_current: 10 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
