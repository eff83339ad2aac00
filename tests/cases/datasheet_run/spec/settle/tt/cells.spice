* The cells of bench settle
* kimo_buffer, extracted by Magic
.subckt kimo_buffer a b
.ends kimo_buffer
* kimo_bias
.subckt kimo_bias a b
.ends kimo_bias
