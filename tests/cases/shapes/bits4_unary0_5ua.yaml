name: bits4_unary0_5ua
kit: ihp-sg13g2
resolution: 4
unary_msbs: 0
unit_current: 5 uA
reference_current: 10 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
