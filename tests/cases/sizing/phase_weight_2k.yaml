name: phase_weight_2k
kit: ihp-sg13g2
resolution: 6
unary_msbs: 3
unit_current: 5 uA
reference_current: 10 uA
load:
  resistance: 2 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
