* ============================================================================
* readout.inc : code at time tread
* ============================================================================

* code bits
let code = 0
let bit = 0
while bit lt 10
  meas tran level find v(q{$&bit}) at=$tread
  let code = code + (level gt 0.5) * 2^bit
  let bit = bit + 1
end
