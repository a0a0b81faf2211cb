v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Testbench operating_point prints the simulator's own VDS, VDS,sat, VGS and VTH of every device of duiren_inductor.} -560 -360 0 0 0.3 0.3 {}
T {The ideal sources are placed here only. Vdd gives \{vdd\}, which signoff sets per corner, and Iref drives 2 uA into iref. The code pins sit at the nominal code 4, with code2 at vdd and code1 and code0 at ground. ind and vcm are left open.} -560 -320 0 0 0.25 0.25 {}
T {The device names are those of the schematic netlist, so run this testbench with signoff sim --schematic.} -560 -290 0 0 0.25 0.25 {}
C {duiren_inductor.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=ind}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -100 20 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 40 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} -480 -120 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -150 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -90 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/isource.sym} -320 -120 0 0 {name=Iref value=2u}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l9 sig_type=std_logic lab=iref}
C {devices/code_shown.sym} -560 160 0 0 {name=bench only_toplevel=false value="
* Give defaults for hand runs
* signoff drops the model line and sets its own corner and vdd.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.control
set num_threads=1
op

* Print the core transistors
foreach device m1 m2 mr
  foreach quantity vds vdsat vgs vth
    let \{$device\}_$quantity = @m.x1.x1.x\{$device\}.msky130_fd_pr__nfet_g5v0d10v5[$quantity]
    print \{$device\}_$quantity
  end
end

* Print C1
* The sizing writes these lines, because a MOS-cap C1 has an operating
* point and a MIM C1 has none.
.include c1_probe.spice

* Print the n-channel bias devices
* CP is the MOS-cap of the pbias filter. MD2 and MDB are diodes.
foreach device md mn mdb mnb cp md2 mb2
  foreach quantity vds vdsat vgs vth
    let \{$device\}_$quantity = @m.x1.x2.x\{$device\}.msky130_fd_pr__nfet_g5v0d10v5[$quantity]
    print \{$device\}_$quantity
  end
end

* Print the p-channel bias devices
* MAF and MPF are the fixed diodes of stages A and B, and MAC2, MPC0 and
* MPC1 their code legs. SAF and SPF are always on, and SAC2, SPC0 and SPC1
* follow code2, code0 and code1, so their VDS is the drop of a closed
* switch. CN is the MOS-cap of the nbias filter.
foreach device maf saf mac2 sac2 mpf spf mpc0 spc0 mpc1 spc1 mao mb1 mbr mq cn
  foreach quantity vds vdsat vgs vth
    let \{$device\}_$quantity = @m.x1.x2.x\{$device\}.msky130_fd_pr__pfet_g5v0d10v5[$quantity]
    print \{$device\}_$quantity
  end
end
.endc
"}
