# Guelift

Guelift is an eight-lane up-level-shifter hard macro on IHP SG13G2. Each lane carries a logic signal from a power-gated domain, VDDL (0.5 to 1.2 V), into the always-on domain, VDDH (1.08 to 1.32 V), over -20 to 85 C, and every output is held low while VDDL is off or ramping. The pull-down gates of each lane's latch are boosted above VDDL by cap_cmim capacitors, so that a 0.5 V input can overpower a VDDH latch. A shared detector watches VDDL, and a SystemVerilog sequencer releases the isolation clamps a fixed number of clock cycles after VDDL is valid.

```
 IN[7:0] (VDDL) ──► gl_lane x8 ──────────────────────────────────────► OUT[7:0] (VDDH)
                     input gate ─► boosted stage ─► latch ─► buffer + clamp
                        ▲ EN                ▲ BOOST                ▲ EN
 VDDL ──► gl_detector ──┼── BOOST ──────────┘                      │
            (rhigh       └── VALID ──┬── EN = VALID & ~ISO ────────┘
             divider                 └──► gl_sequencer (SV, VDDH, CLK) ── ISO
             from VDDH)                    SLEEP_REQ ──►  ──► SLEEP_ACK, READY
```

## Results

RESULTS_TABLE

## Blocks

| Block | File | Ports | Domain |
|---|---|---|---|
| gl_lane | ip/gl_lane.sp | IN EN BOOST OUT VDDL VDDH VSS | both |
| gl_detector | ip/gl_detector.sp | VDDL VALID BOOST VDDH VSS | VDDH, senses VDDL |
| gl_bank | ip/gl_bank.sp | IN0..IN7 ISO OUT0..OUT7 VALID VDDL VDDH VSS | top: eight lanes, the detector and the EN gate |
| gl_sequencer | rtl/gl_sequencer.sv | clk rst_n sleep_req valid iso sleep_ack ready | VDDH logic |
| gl_sequencer_cosim | ip/gl_sequencer_cosim.sp | CLK RST_N SLEEP_REQ VALID ISO SLEEP_ACK READY VDDH VSS | the sequencer inside ngspice through d_cosim |

The lane gates its input with EN (a NAND2 of IN and EN), so an isolated lane ignores its input and its latch is cleared to the output-low state by an NMOS driven from VDDH. Each pull-down gate is precharged from its input by a PMOS and held at 0 V by an NMOS pair. A kick starts once the gate has charged, lifts it through a cap_cmim, and ends when the output has followed. The kick acts only while the detector's BOOST output is high, that is while VDDL is below 0.633 VDDH, so the kick is off at VDDL 1.2 V. The detector compares VDDL with taps of an rhigh divider of 49 equal units from VDDH: VALID at 17/49 or 16/49 of VDDH, switched by VALID for hysteresis, and BOOST at 31/49 (0.633 VDDH) with a small steered-current hysteresis.

## Sequencer

The sequencer runs from a 50 MHz clock in VDDH. Reset puts it in the isolated state. VALID passes a two-flop synchroniser, and after eight clocks of valid with no sleep request, iso falls and ready rises.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 50 MHz bench clock |
| rst_n | in | asynchronous reset, low active |
| sleep_req | in | a level, synchronous to clk, held high from the sleep request until the domain is wanted back |
| valid | in | the detector's VALID, asynchronous |
| iso | out | isolation, high at reset, raised on the clock after sleep_req or the loss of valid |
| sleep_ack | out | follows sleep_req one clock after iso is high |
| ready | out | high while the lanes are released |

Hold sleep_req high until you want the domain back. A controller that drops sleep_req while VDDL is being removed would have iso released into a collapsing domain, because VALID stays high while VDDL decays.

## Build and test

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45, Icarus Verilog, Python 3.11 with NumPy and pytest, and the sign-off command `signoff`, which the project uses and does not contain. The test command is:

```
make ci
```

It builds the sequencer for d_cosim and the bench patterns, runs the measurement tests and the sequencer's Icarus benches, then runs `signoff run` whole on each configuration in signoff/. `.ci/run` installs pytest, runs `make ci` and prints signoff/pending. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

While you design, run one bench at one corner, for example `signoff sim signoff/guelift.toml delay --corner tt`.

| Folder | Contents |
|---|---|
| ip/ | the circuits, one block a file |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the ngspice decks, and the generator of the pattern sources |
| measure/ | the measurements that the benches' post commands run |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the sequencer |
| doc/ | the design review, the measurement guide and the design notes |

## Open items

Every limit not yet met, and every part of the specification not yet built, is listed in signoff/pending with its reason. CI prints the list at the end of each run.
