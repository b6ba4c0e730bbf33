# Output glitch after a VDDL collapse

## What failed

In the collapse bench (VDDL from 1.2 V to 0 in 10 ns, lanes live, inputs high), every output at ff_hot rose again for 8 ns about 104 ns after VDDL passed 0.3 V, so collapse_response read 106.8 ns against its 100 ns. It came with the stiffer bias lines of doc/notes/bias-startup.md; the lane before them gave 0 ns, but its N1 was already falling to 0.92 V when VALID fell, so it was a margin, not a cure.

## Cause

With VDDL gone, the inv_4 drivers no longer drive IN, and the lane's own small currents leave IN floating at about 0.14 V. At the hot corners BOOST rises before VALID falls: 19 ns before at ff_hot and 9 ns at fs_hot (VALID falls first at tt, ss_cold and sf_cold). For those ns the offset came on, and the GA preset lifted each GA one offset above the floating IN, to 0.41 V. That is 0.14 V above the rest level that the offset aims at, so XMn1 pulled N1 down and the outputs rose until VALID fell and cut the offset again.

## Fix

The bank delays BOOST's rise on its way to the lanes and the bias block (ip/gl_bank.sp): an inverter with a long NMOS into 100 fF and a second inverter, about 40 ns at ff_hot. The offset therefore stays off until VALID has fallen. BOOST's fall, which cuts the offset once VDDL rises past the trip, passes at once. At power-up BOOST is high long before VALID rises, so the wake does not see the delay.

| Corner | collapse_ns, without the delay | With it |
|---|---|---|
| ff_hot | 106.8 | 0 |
| fs_hot | 0 | 0 |
| tt | 0 | 0 |

The figures are from `signoff sim signoff/guelift_project.toml collapse --corner ...` (extracted lane and detector, the stiffer bias lines).
