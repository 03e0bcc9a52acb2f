v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 20 -100 20 {lab=vdd}
N -140 40 -100 40 {lab=GND}
N -140 60 -100 60 {lab=iref}
N -140 80 -100 80 {lab=d2}
N -140 100 -100 100 {lab=d1}
N -140 120 -100 120 {lab=d0}
N 100 60 140 60 {lab=out}
N 100 100 140 100 {lab=rtn}
C {gain_weight.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -140 20 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 40 0 0 {name=p2 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -140 60 0 0 {name=p3 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -140 80 0 0 {name=p4 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} -140 100 0 0 {name=p5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -140 120 0 0 {name=p6 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 140 60 2 0 {name=p7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 140 100 2 0 {name=p8 sig_type=std_logic lab=rtn}
C {devices/vsource.sym} -600 300 0 0 {name=Vvdd value=3.3 savecurrent=false}
C {devices/lab_pin.sym} -600 270 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -600 330 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -500 300 0 0 {name=Vd2 value=3.3 savecurrent=false}
C {devices/lab_pin.sym} -500 270 0 0 {name=p10 sig_type=std_logic lab=d2}
C {devices/gnd.sym} -500 330 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -400 300 0 0 {name=Vd1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 270 0 0 {name=p11 sig_type=std_logic lab=d1}
C {devices/gnd.sym} -400 330 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -300 300 0 0 {name=Vd0 value=3.3 savecurrent=false}
C {devices/lab_pin.sym} -300 270 0 0 {name=p12 sig_type=std_logic lab=d0}
C {devices/gnd.sym} -300 330 0 0 {name=l4 lab=GND}
C {devices/isource.sym} -200 300 0 0 {name=Iref value=10u}
C {devices/lab_pin.sym} -200 270 0 0 {name=p13 sig_type=std_logic lab=iref}
C {devices/gnd.sym} -200 330 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -100 300 0 0 {name=Vrtn value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 270 0 0 {name=p14 sig_type=std_logic lab=rtn}
C {devices/gnd.sym} -100 330 0 0 {name=l6 lab=GND}
C {devices/capa.sym} 0 300 0 0 {name=Cout value=1p m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=p15 sig_type=std_logic lab=out}
C {devices/gnd.sym} 0 330 0 0 {name=l7 lab=GND}
