name: phase_weight
kit: ihp-sg13g2
resolution: six
unary_msbs: 3
unit_current: 5 uA
reference_current: 10 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
