name: bits7_unary3_2ua
kit: ihp-sg13g2
resolution: 7
unary_msbs: 3
unit_current: 2 uA
reference_current: 4 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
