Deck that names no measured cells

.param t_rise=0.2n t_fall=2.2n t_stop=4.2n
.control
run
.endc
.end
