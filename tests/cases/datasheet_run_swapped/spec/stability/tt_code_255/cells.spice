* The cells of bench stability
* kimo_bias
.subckt kimo_bias a b
.ends kimo_bias
* kimo_share
.subckt kimo_share a b
.ends kimo_share
