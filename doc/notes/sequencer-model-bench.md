# Sequencer bench around the model

The sequencer bench (benches/sequencer.py) runs in two parts at tt. It first runs the self-checking testbench and reset test (tb/vga_seq_tb.sv) in Icarus, unchanged. It then fits the behavioural model from block simulations at the corner, with `characterise` as the model bench does, and runs rtl/vga_seq.sv in d_cosim (Icarus) around three instances of the model in ngspice. Both parts add into the same two figures, failures and unknown_outputs, which the sequencer_bench and sequencer_unknown rows hold at zero. You run it with `signoff sim signoff/vga.toml sequencer --corner tt`.

## Model run

The deck is wired as cells/vga_macro.spice, with the model in place of vga_top. The sequencer is compiled from rtl/vga_seq.sv into the run folder, so that the record always follows the RTL. Its inputs pass through single-threshold adc_bridges and its outputs through a dac_bridge and a kit buffer (sg13g2_buf_1) at transistor level. The fast buffer drives every instance, and bias_ok comes from the top instance.

| Stimulus | Value |
|---|---|
| Clock | 50 MHz, 100 ps edges, through 50 ohm |
| en | rises at 100 ns, falls at 2.81 us for 50 ns, rises again at 2.86 us, 200 ps edges, through 50 ohm |
| vctrl | 0.1, 0.5 and 0.9 V at 1.2 V, one instance each |
| Input | 10 mVppd differential 50 MHz tone on a 10 mV differential offset, 50 ohm a side |
| Load | 200 fF a side on every instance, 5 fF on ready |
| Record | 5.6 us, steps of at most 1 ns |

The model has no mismatch, so its output offset would start at zero and the offset loop would have nothing to settle. The 10 mV input offset gives the loop work, about 56 mV at the output of the top instance at enable.

python/vga_measure/sequence.py reads the record. After each enable, every instance's settling time comes from the sliding sine fit of python/vga_measure/wake.py (gain within 0.5 dB of the last window, offset within 20 mV), and the latest instance counts. The model is taken as settled at the end of its first settled window. A failure is counted when:

- ready does not rise exactly once while en is high, or falls while en is high;
- ready rises before the model has settled;
- fast is low at the enable, falls other than once, or falls after ready rises;
- ready does not fall, or fast does not rise, within 1 ns of en falling, or either moves back while en is low.

An unknown output is a stretch of at least 1 ns in which a dac_bridge output sits within 5% of vdd of vdd/2, its unknown level. A record that lacks a column, holds a bad value, or whose en does not rise, fall and rise again stops the bench with an error, as does a model that has not settled by the end of a stretch.

## Figures

These come from the model, from `signoff sim signoff/vga.toml sequencer --corner tt` on commit 08eede9, which took 30 s of wall time on one thread.

| Enable | ready after enable | Model settled after enable | Last to settle |
|---|---|---|---|
| First | 1.8250 us | 0.0800 us | vctrl 0.5 V |
| After the en-low pulse | 1.8251 us | 0.0200 us | vctrl 0.1 V |

ready fell 94 ps and fast rose 74 ps after en fell through vdd/2. The Icarus part and the model run each gave 0 failures and 0 unknown outputs. The model settles faster after the pulse because its offset-loop integrator holds its correction while en is low.

## Limits of the check

The model wakes at once, because it has no bias start-up and no generator or servo loops to settle. It therefore settles within 0.08 us, far ahead of ready at 1.8 us, and the model run catches ready out of order with the model, a restart that fails, and unknown outputs, but not a count that is short by a few cycles. A scratch copy of the sequencer with fast released after 1 cycle and ready after 2 gave ready 0.0651 us after enable against the model's 0.0600 us, and the model run counted no failure (the Icarus part counted 16). The cycle counts are held by the Icarus testbench, and the analog wake-up by the wake rows on transistors.

The planted fault fault_logic (the release taken from the first synchronising flip-flop) was run with `signoff run signoff/vga.toml --only faults` in a scratch clone of commit bc59fb3 whose configuration held only that fault. Its faulted pass failed sequencer_bench with 7 at tt, all from the Icarus part, because ready one cycle early still rises long after the model settles. The same command's clean pass started the whole spec check on eight cores and was stopped, so the clean figure is the 0 of the run above.

## Failures met

The first cut put the en-low pulse at 2.41 us, which left 0.48 us of record between ready and the pulse. The settling measurement needs the last 0.5 us of each stretch to be steady, so a model that settled after ready would have stopped the bench with an error rather than being counted as a failure. The unit test with the model settling 1.905 us after enable showed it. The pulse now comes at 2.81 us and the record runs to 5.6 us, which leaves about 0.9 us after each ready.
