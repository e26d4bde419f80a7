v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cccii_p.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -60 1 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 60 3 0 {name=p2 lab=vss}
C {lab_pin.sym} -80 -20 0 0 {name=p3 lab=y}
C {lab_pin.sym} -80 0 0 0 {name=p4 lab=x}
C {lab_pin.sym} -80 20 0 0 {name=p5 lab=ib}
C {lab_pin.sym} 80 0 0 1 {name=p6 lab=z}
C {vsource.sym} -400 -130 0 0 {name=VDD value=vdd savecurrent=false}
C {lab_pin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {gnd.sym} -400 -100 0 0 {name=l1 lab=GND}
C {vsource.sym} -400 70 0 0 {name=VSS value=0 savecurrent=false}
C {lab_pin.sym} -400 40 0 0 {name=p8 lab=vss}
C {gnd.sym} -400 100 0 0 {name=l2 lab=GND}
C {vsource.sym} -280 -130 0 0 {name=VY value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} -280 -160 0 0 {name=p9 lab=y}
C {gnd.sym} -280 -100 0 0 {name=l3 lab=GND}
C {isource.sym} -280 70 0 0 {name=IB value=io}
C {lab_pin.sym} -280 40 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} -280 100 0 0 {name=p11 lab=ib}
C {isource.sym} -160 -130 2 0 {name=IX value=0}
C {lab_pin.sym} -160 -160 0 0 {name=p12 lab=x}
C {gnd.sym} -160 -100 0 0 {name=l4 lab=GND}
C {vsource.sym} 200 30 0 0 {name=VZ value="'vdd/2'" savecurrent=false}
C {lab_pin.sym} 200 0 0 0 {name=p13 lab=z}
C {gnd.sym} 200 60 0 0 {name=l5 lab=GND}
C {code_shown.sym} -420 180 0 0 {name=models only_toplevel=true
format="tcleval( @value )"
value=".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {code_shown.sym} -80 140 0 0 {name=bench only_toplevel=true value=".include cccii_p.spice
.options reltol=1e-5
.temp 27
.param vdd=1.5 io=20u
.control
dc ix 0 10u 10u
let vx = v(x)
let vy = v(y)
let iz = -i(vz)
let vx_vy_mv = (vx[0] - vy[0])*1e3
let iz_ix = (iz[1] - iz[0])/10u
print vx_vy_mv
print iz_ix
.endc"}
