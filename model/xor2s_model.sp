* xor2s_model: the static XOR in XSPICE digital, y = a xor b after xo_td

.model xo_xor d_xor rise_delay={xo_td} fall_delay={xo_td}

.subckt xor2s_model a b y
ax [a b] y xo_xor
.ends xor2s_model
