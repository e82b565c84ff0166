* terminated transient of {subckt}: a pulse behind the bench's source resistance, the bench's loads on the ports
.include "{netlist}"

vsource source 0 pulse(0 1 0 {edge} {edge} 1n 100n)
rsource source {source} {source_ohms}
{loads}
x1 {ports} {subckt}

.control
set numdgt=15
tran {step} {stop} 0 {step}
{outputs}
echo "end of points"
.endc

.end
