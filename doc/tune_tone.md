# Tone across a tuning run

This page is written by benches/tune_tone.py from the output of `make tune-tone`.

The top cell runs at tt: the filter in the wide band with the schematic cells and the extracted integrator 1, the tree and the tuner's analog cells as schematics, and the controller's gate netlist in Icarus through ngspice's d_cosim. A 1 MHz tone of 15 uA peak enters at 3 us. After the supply ramp and rst_n the power-up run sets the code, and a tune edge at 10.25 us requests a second run. The output tone's amplitude is fitted in every period, and the common mode of every node is read over the whole run.

## Results

Run on 2026-12-23 at commit c87301b with `make tune-tone`, which executes the command below.

    signoff sim benches/records.toml tune_tone --corner tt --samples 0 -j 1 --out build/records/tune_tone

The power-up run ended 8.57 us after rst_n and the requested run 2.55 us after the tune edge (done rose at 9.675 and 12.8 us). The tone's amplitude over the reference periods (4 to 7 us, before the power-up run's trials) is 14.73 uA, and the largest change of any later period against it is -0.0186 %.

| period from | tone amplitude |
|---|---|
| 4 us | 14.73 uA |
| 5 us | 14.73 uA |
| 6 us | 14.73 uA |
| 7 us | 14.73 uA |
| 8 us | 14.73 uA |
| 9 us | 14.73 uA |
| 10 us | 14.73 uA |
| 11 us | 14.73 uA |
| 12 us | 14.73 uA |

Largest departure of each node's common mode after the tune edge from its mean between the two runs (9.9 to 10.2 us, after the power-up run's done):

| node | departure | at |
|---|---|---|
| node1 | -19.8 mV | 10.3 us |
| node2 | -17.7 mV | 10.4 us |
| node3 | -17.7 mV | 10.4 us |
| node4 | -15.7 mV | 10.4 us |
| output | -21.9 mV | 10.3 us |
