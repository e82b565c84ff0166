* stripline transient of {subckt}, lower strip driven, upper strip terminated in Rout
.include "{netlist}"

vsource source 0 pulse(0 1 0 {edge} {edge} 1n 100n)
rsource source {in1} 50
rload {out1} 0 50
rout {in2} {out2} 50
x1 {in1} {out1} {in2} {out2} {out3} {subckt}

.control
set numdgt=15
tran {step} {stop} 0 {step}
let output = v({in2}) - v({out2})
wrdata {waveform} output
echo "end of points"
.endc

.end
