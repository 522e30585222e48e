# TATREC

TATREC is the receive lane of a 2.5 Gb/s NRZ intra-panel link, as hard IP in IHP SG13G2 1.2 V CMOS for a display
source-driver chip. The clock is embedded in the data and recovered by a multiphase CDR around a glitch-free bang-bang
phase detector: StrongARM samplers feed dynamic XOR latches directly, clocked by NAND data-valid and edge-valid
signals, so the detector answers in 1 UI with no retiming stage. A five-stage ring at 500 MHz gives ten phases
200 ps apart, and the detector's UP and DN pulses go straight into the ring current through a charge pump.

```
 rxp/rxn   +------+   +--------+   +--------+        +-------------------+  data[9:0]  +-------+
 --pads--->| term |-->| ctle 1 |-->| ctle 2 |--+---->| 5 x detector slice|------------>|       |
 channel   +------+   +--------+   +--------+  |     | D+E sampler, NAND |  edge[9:0]  |retimer|==> 10+10 bits
                          ^  boost[1:0] ^       |     | valid, XOR latches|------------>|       |    at 250 MHz
 bias ------------------- +-------------+       |     +-------------------+             +-------+
                                                 |        | UP[4:0] DN[4:0]  ^ ph[9:0]      ^ clk_word
                                                 |        v                   |              |
                       coarse[6:0] fine[5:0] ---> idac --> ring control <-- charge pump      |
                                                           5-stage ring --> clkbuf x10 --> div2
```

The controller, the model, the slice layout and the datasheet are not built yet (see signoff/pending). Until the
controller and the model exist, the lane bench picks the ring codes for 500 MHz itself, from a sweep of the loaded
transistor ring at the corner it runs.

## Results

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command of this machine (`signoff help`), besides ngspice, xschem, make
and Python 3. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the
verdict is SIGNOFF OPEN.

## Use

Run the lane at the typical corner:

    make lane

Run the tests (pytest, then `signoff run` on every configuration in signoff/, then the open list):

    make check

`.ci/run` installs what these use and runs `make check`.

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | upper levels, channel model and its generator, bench decks |
| benches/ | lane bench, stimulus, measurement code, plots |
| tests/ | pytest tests, test cases, planted faults |
| signoff/ | configuration, locked limits copy, open list |
| doc/ | design review, design notes, plots |
