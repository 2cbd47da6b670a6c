# AWAROT

AWAROT is a fractional-divider hard macro for radio chips in SKY130 at 1.8 V. A radio core's
LC DCO drives it at 1.0 to 1.6 GHz, and it divides by 4, 4.5 or 3.5, so that the DCO can sit a
fractional step away from the carrier and from the other cores' oscillators. The divider is a
phase rotator after "Toward Solving Multichannel RF-SoC Integration Issues Through Digital
Fractional Division" (IEEE TVLSI, 2016), Section IV. A divide-by-4 gives eight phases half an
input period apart, and a pass-gate multiplexer passes the rising edge of one phase per output
period. Holding the selection gives /4, moving it one phase later each period gives /4.5, and one
phase earlier gives /3.5. The feed-forward path holds only the input buffer, one latch, one pass
gate and the output buffer. All selection logic is on the feedback path. The main figure is the
worst fractional spur at multiples of f_out/8.

Status: first cut, schematic level. The whole macro divides by 4, 4.5 and 3.5 in ngspice with
every block as transistors. The core is not drawn yet, and the test mode, the Python spur model
and the planted faults are not built. Section 4 lists every row with its status.

## 1. Block Diagram

The feed-forward path is the top line, and the feedback path runs below it.

```
INP,INN --> inbuf --CK,CKB--> div4 --P0..P7--> mux8 --X--> outbuf --> OUT (50 fF)
                                |                ^              |
                                | tap inverters  | S0..S7, S0B..S7B
                                +--Q0..Q7--> retime8            | OUTT (in phase with OUT)
                                |                ^              |
DIV4,UP,DN --> modectl --SHIFT,DIR--> ring8 --R0..R7            |
                  ^                     ^  ^ Q0 (watchdog)      |
                  +---------------------+--+--------------------+
```

## 2. Pins

The macro has the pins below. The test-mode pins of the specification (TEST, TCNT, TPASS, TDONE)
come with the test logic, which is not built yet.

| Pin      | Direction | Description                                                          |
|:---------|:----------|:---------------------------------------------------------------------|
| VDD, VSS | supply    | 1.80 V, 1.71 to 1.89 V, -20 to 85 C                                  |
| INP, INN | input     | clock, 1.0 to 1.6 GHz, sine of 1.0 Vpp per side about 0.9 V, 50 ohm  |
| DIV4     | input     | /4 when high, whatever UP and DN are                                 |
| UP       | input     | /4.5 when high alone                                                 |
| DN       | input     | /3.5 when high alone                                                 |
| OUT      | output    | divided clock, rail to rail into 50 fF                               |

UP and DN high together, or all three mode pins low, select /4. The mode pins are asynchronous.
They are sampled together on the rising edge of OUTT, and a new code is taken only when two
samples in a row agree.

## 3. Blocks

Each block is one file. Leaf cells are xschem schematics in xschem/, netlisted by `make
netlists`, and the blocks above them are SPICE in spice/.

BLOCKS_TABLE

## 4. Results

RESULTS_TEXT

## 5. Getting Started

The project needs ngspice, xschem, Python 3 with NumPy and pytest, the SKY130 kit under
$PDK_ROOT, and `signoff`, the sign-off command installed on the design machines. Only a run of
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list in signoff/pending.

The main job, the whole macro counting its edges through all three modes at the typical corner,
prints its table with:

```
make netlists
signoff sim signoff/awarot.toml count --corner tt
```

The tests of the measurement code pass with:

```
make test
```

`make signoff` runs the whole sign-off, every bench at every corner, which takes about an hour on
8 cores. CI (.ci/run) installs what it uses, builds the netlists, runs `make test` and then
`signoff run` on each configuration in signoff/.

## 6. Verification

Every row of the specification is a row of signoff/awarot.limits.toml, a copy of the locked
limits, and the project's configuration signoff/awarot.toml defines the benches behind them.

BENCH_TABLE

Edge times are taken where OUT crosses VDD/2, by linear interpolation between the solver's time
points, in benches/measure.py, which all post scripts share. A missing edge or period counts as
an error, and a run that cannot give a figure prints none, so no row reads good on a dead output.
Start states are set by .ic lines written by benches/make_state.py into benches/state.spice, and
the startup bench fails a run whose .ic did not take.

No ideal source, switch or delay sits inside or between the blocks. Benches drive the pins
through 50 ohm with real edges. Wire loads are estimated as capacitors (named Cw... and cw...)
until the core is drawn, and every device has its junction areas.

## 7. Design Documents

- doc/design_review.rst, the failing cases found in the plan and their fixes.
- doc/design_failures.rst, failures met while designing, with cause and fix.

## 8. References

- S. A. R. Ahmadi Mehr, M. Tohidian, R. B. Staszewski, "Toward Solving Multichannel RF-SoC
  Integration Issues Through Digital Fractional Division", IEEE Trans. VLSI Systems, vol. 24,
  no. 3, 2016. Section IV (the edge rotator) and Section IV-A (mismatch and spurs).
- I. Bashir, R. B. Staszewski, P. T. Balsara, "Numerical Model of an Injection-Locked Wideband
  Frequency Modulator for Polar Transmitters", IEEE Trans. Microwave Theory and Techniques,
  vol. 65, no. 5, 2017. Section V (the time-stamp model), for the spur model to come.
