* obuf_model: the output buffer in XSPICE digital, y = a after ob_td

.model ob_buf d_buffer rise_delay={ob_td} fall_delay={ob_td}

.subckt obuf_model a y
ab a y ob_buf
.ends obuf_model
