# expect: load
name: load_not_mapping
kit: ihp-sg13g2
resolution: 6
unary_msbs: 3
unit_current: 5 uA
reference_current: 10 uA
load: 5 kOhm
supply:
  minimum: 3.0 V
  nominal: 3.3 V
