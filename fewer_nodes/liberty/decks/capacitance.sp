* {{cell}} input pin capacitance at {{corner}}
{{models}}
.include "{{netlist}}"

{{supplies}}
{{inputs}}
x1 {{ports}} {{subckt}}
{{loads}}
{{three_state}}

.control
{{lists}}
foreach point {{points}}
{{input_alters}}
{{load_alters}}
{{three_state_alters}}
  tran $step[$point] $stop[$point]
  meas tran input_mid when v($related[$point])=$input_mid[$point] $input_edge[$point]=1
  meas tran charge integ i($source[$point]) from=$ramp_start[$point] to=$ramp_end[$point]
  echo "point $point input_mid $&input_mid charge $&charge"
  destroy all
end
echo "end of points"
.endc

.end
