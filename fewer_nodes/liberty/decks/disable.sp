* {{cell}} three-state disable delay at {{corner}}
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
  stop when v($pin[$point]) $finish_compare[$point] $finish[$point]
  tran $step[$point] $stop[$point]
  meas tran output_start find v($pin[$point]) at=$ramp_start[$point]
  let output_target = output_start + $moved[$point]
  meas tran output_moved when v($pin[$point])=$&output_target $output_edge[$point]=1
  echo "point $point output_start $&output_start output_moved $&output_moved"
  delete all
  destroy all
end
echo "end of points"
.endc

.end
