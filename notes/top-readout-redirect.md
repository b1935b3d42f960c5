# Readout: comparison inside a control let

## Failure
The first readout.inc summed the code bits with `(level > 0.5)` inside a
`let`. ngspice's control language takes `>` as an output redirection, so the
line wrote a file named `0.5)` and the code was never set.

## Cause
The same trap as in the DAC benches (cdac-control-redirect.md): `<` and `>`
redirect in `.control`.

## Fix
readout.inc uses `gt` and `lt`. tests/test_readout.py runs it on known code
bits, at two read times, with a bit missing and with a read after the run's
end; the last two must give an ngspice error.
