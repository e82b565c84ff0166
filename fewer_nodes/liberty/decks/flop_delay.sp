* {{cell}} clock and clear delays from a stored state at {{corner}}
{{models}}
.include "{{netlist}}"

{{supplies}}
{{inputs}}
x1 {{ports}} {{subckt}}
{{loads}}
{{hold}}

.control
{{lists}}
foreach point {{points}}
{{input_alters}}
{{load_alters}}
{{hold_alters}}
  stop when time gt $event[$point] when v($pin[$point]) $finish_compare[$point] $finish[$point]
  tran $step[$point] $stop[$point]
  meas tran q_mid when v($pin[$point])=$output_mid[$point] $output_edge[$point]=1 td=$event[$point]
  meas tran q_lower when v($pin[$point])=$output_lower[$point] $output_edge[$point]=1 td=$event[$point]
  meas tran q_upper when v($pin[$point])=$output_upper[$point] $output_edge[$point]=1 td=$event[$point]
  echo "point $point q_mid $&q_mid q_lower $&q_lower q_upper $&q_upper"
  delete all
  destroy all
end
echo "end of points"
.endc

.end
