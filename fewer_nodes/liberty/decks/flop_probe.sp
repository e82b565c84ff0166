* {{cell}} probes of its constraints at {{corner}}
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
  tran $step[$point] $stop[$point]
  meas tran q_end find v($pin[$point]) at=$final[$point]
  meas tran q_low min v($pin[$point]) from=$event[$point] to=$final[$point]
  meas tran q_high max v($pin[$point]) from=$event[$point] to=$final[$point]
  meas tran q_mid when v($pin[$point])=$output_mid[$point] $output_edge[$point]=1 td=$event[$point]
  meas tran q_lower when v($pin[$point])=$output_lower[$point] $output_edge[$point]=1 td=$event[$point]
  meas tran q_upper when v($pin[$point])=$output_upper[$point] $output_edge[$point]=1 td=$event[$point]
  echo "point $point q_end $&q_end q_low $&q_low q_high $&q_high q_mid $&q_mid q_lower $&q_lower q_upper $&q_upper"
  destroy all
end
echo "end of points"
.endc

.end
