* channel supplies, references and bias current, steady
Vdd2 vdd2 0 {vdd2}
Vdd vdd 0 {vdd_logic}
Vrefh vrefh 0 {vdd2 - 0.2}
Vrefl vrefl 0 0.2
Ibias ibias 0 1u
