Deck whose falling edge comes before its rising one

.param t_rise=2.2n t_fall=0.2n t_stop=4.2n
.control
foreach name cell k1 k2
  echo $name
end
.endc
.end
