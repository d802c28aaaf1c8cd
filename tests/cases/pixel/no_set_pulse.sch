v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 400 -600 0 0 {name=control only_toplevel=true value=".param t_first = 100n
.csparam t_first = t_first
.control
tran 0.2n 200n
meas tran t_event when v(event)=0.5 rise=1
print t_event
.endc
"}
