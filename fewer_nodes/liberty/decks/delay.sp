* {{cell}} delay and transition at {{corner}}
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
  meas tran output_mid when v($pin[$point])=$output_mid[$point] $output_edge[$point]=1
  meas tran output_lower when v($pin[$point])=$output_lower[$point] $output_edge[$point]=1
  meas tran output_upper when v($pin[$point])=$output_upper[$point] $output_edge[$point]=1
  echo "point $point output_mid $&output_mid output_lower $&output_lower output_upper $&output_upper"
  delete all
  destroy all
end
echo "end of points"
.endc

.end
