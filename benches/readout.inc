* ============================================================================
* readout.inc : code at time tread, and the converter's fine unit
* ============================================================================
* Control lines for a conversion deck. The fine unit is the fine array's full
* scale over 63, summed from the capacitance ngspice uses for each unit of the
* converter's own array, mismatch included.

* code bits
let code = 0
let bit = 0
while bit lt 10
  meas tran level find v(q{$&bit}) at=$tread
  let code = code + (level gt 0.5) * 2^bit
  let bit = bit + 1
end

* fine unit
let fine_fs = 0
let bit = 0
while bit lt 6
  let unit = 0
  while unit lt 2^bit
    let fine_fs = fine_fs + @c.xdut.xfine.xu{$&bit}_{$&unit}.c1[capacitance]
    let unit = unit + 1
  end
  let bit = bit + 1
end
let fine_unit_ff = fine_fs / 63 * 1e15
