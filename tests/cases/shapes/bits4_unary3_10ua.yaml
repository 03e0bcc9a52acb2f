name: bits4_unary3_10ua
kit: ihp-sg13g2
resolution: 4
unary_msbs: 3
unit_current: 10 uA
reference_current: 20 uA
load:
  resistance: 5 kOhm
  capacitance: 1 pF
supply:
  minimum: 3.0 V
  nominal: 3.3 V
