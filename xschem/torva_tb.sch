v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V battery rail, 500 nA bias sunk into IBIAS, 1.2 V reference behind 10 kOhm} -700 -300 0 0 0.3 0.3 {}
T {eco bias (RANGE low), trim code 8 (TRIM3 high), SENSE joined to VOUT at the load} -700 -270 0 0 0.3 0.3 {}
T {1 mA load, 1 uF with 0.1 Ohm ESR} 250 -70 0 0 0.3 0.3 {}
N 0 -100 0 -140 {lab=VIN}
N -150 -60 -190 -60 {lab=VREF}
N -150 -40 -190 -40 {lab=IBIAS}
N -150 -20 -190 -20 {lab=GND}
N -150 0 -190 0 {lab=GND}
N -150 20 -190 20 {lab=GND}
N -150 40 -190 40 {lab=GND}
N -150 60 -190 60 {lab=HIGH}
N 150 -20 300 -20 {lab=VOUT}
N 300 -20 300 20 {lab=VOUT}
N 150 20 300 20 {lab=VOUT}
N 300 20 400 20 {lab=VOUT}
C {torva_core.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -140 1 0 {name=p1 lab=VIN}
C {devices/gnd.sym} 0 100 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -190 -60 0 0 {name=p2 lab=VREF}
C {devices/lab_pin.sym} -190 -40 0 0 {name=p3 lab=IBIAS}
C {devices/lab_pin.sym} -190 -20 0 0 {name=p4 lab=GND}
C {devices/lab_pin.sym} -190 0 0 0 {name=p5 lab=GND}
C {devices/lab_pin.sym} -190 20 0 0 {name=p6 lab=GND}
C {devices/lab_pin.sym} -190 40 0 0 {name=p7 lab=GND}
C {devices/lab_pin.sym} -190 60 0 0 {name=p8 lab=HIGH}
C {devices/vsource.sym} -600 -170 0 0 {name=Vsupply value=1.8 savecurrent=false}
C {devices/lab_pin.sym} -600 -200 0 0 {name=p9 lab=VIN}
C {devices/gnd.sym} -600 -140 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -500 -170 0 0 {name=Ibias value=500n}
C {devices/lab_pin.sym} -500 -200 0 0 {name=p10 lab=VIN}
C {devices/lab_pin.sym} -500 -140 0 0 {name=p11 lab=IBIAS}
C {devices/vsource.sym} -600 30 0 0 {name=Vreference value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -600 0 0 0 {name=p12 lab=REFERENCE}
C {devices/gnd.sym} -600 60 0 0 {name=l3 lab=GND}
C {devices/res.sym} -500 30 0 0 {name=Rreference value=10k m=1}
C {devices/lab_pin.sym} -500 0 0 0 {name=p13 lab=REFERENCE}
C {devices/lab_pin.sym} -500 60 0 0 {name=p14 lab=VREF}
C {devices/vsource.sym} -400 30 0 0 {name=Vlogic value=1.5 savecurrent=false}
C {devices/lab_pin.sym} -400 0 0 0 {name=p15 lab=HIGH}
C {devices/gnd.sym} -400 60 0 0 {name=l4 lab=GND}
C {devices/res.sym} 300 50 0 0 {name=Rload value=1.5k m=1}
C {devices/gnd.sym} 300 80 0 0 {name=l5 lab=GND}
C {devices/capa.sym} 400 50 0 0 {name=Cout value=1u m=1}
C {devices/res.sym} 400 110 0 0 {name=Resr value=0.1 m=1}
C {devices/gnd.sym} 400 140 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} 400 20 2 0 {name=p16 lab=VOUT}
C {devices/code_shown.sym} -700 200 0 0 {name=models only_toplevel=true value="tcleval(* project [set root [file dirname [file dirname [file normalize [xschem get schname]]]]]
.lib $env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* torva_core as its transistors, or as the Verilog-A model with the section model
.lib $root/xschem/torva_core.lib transistors

* ngspice loads the model before it reads the netlist, so both views need make model
.control
pre_osdi $root/build/model/torva.osdi
.endc
)"}
C {devices/code_shown.sym} 200 200 0 0 {name=analysis only_toplevel=true value=".control
set num_threads=1
op
let vout = v(vout)
echo \\"vout = $&vout\\"
.endc"}
