* supply names
* signoff sets vdd to the corner's VDD2 and vdd_logic to its VDD. Every deck
* includes this file first and writes VDD2 as {vdd2} (node vdd2) and VDD as
* {vdd_logic} (node vdd); no bench deck reads {vdd}.
.param vdd2={vdd}
