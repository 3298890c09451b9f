# LUSIR

LUSIR is a low-noise preamplifier IP on SKY130 for a photoconductive infrared
detector with a 50 ohm source resistance. It has a 46 dB and a 60 dB range,
chosen by the RANGE pin, each with more than 500 kHz of bandwidth, and adds
only a few decibels to the source's own noise.

The input device M1 is a single-ended, multi-fingered low-Vt PMOS (992
fingers of 16 um at L = 0.5 um) inside the feedback loop. The feedback string
returns to M1's source, so the gain is set by the resistor ratio alone and
M1's noise is not doubled as it would be in a differential pair. M1's drain is
folded into a high-impedance node X, and a Miller-compensated class-A stage
drives OUT. The fold cascode's gate follows S, so M1's V_SD holds while its
source carries the signal.

```
   IBIAS  EN                                         RANGE
     |     |                                           |
 +---v-----v----+   PS PSC PT NS N2 PG ENB     +-------v-------------------------+
 |  lusir_bias  |----------------------------->|           lusir_core            |
 +------+-------+                              |  M1 (992 fingers)   R_F, 32 u   |
        | VREF                                 |  range switch       R_G, 33 u   |
 +------v--------+   GB through R_B            |                     branch, 8 u |
 | lusir_gatebias|-------------------------->  IN       S       D1    FB     CAP |-- 10 uF off chip
 | replica, FVF  |                             +---------+-------+-----^------+--+
 +---------------+                                       |       |     |
                                               +---------v-------v--+  |
                                               |    lusir_stage1    |  |
                                               | S source, fold,    |  |
                                               | cascode gate on S  |  |
                                               +---------+----------+  |
                                                         | X           |
                                               +---------v----------+  |
                                               |    lusir_stage2    |--+----> OUT
                                               | driver, sink, C_C  |   FB is tied to OUT in lusir
                                               +--------------------+
```

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IN | analog input | M1's gate; DC from GB through R_B (40 kohm), signal through an off-chip coupling capacitor |
| OUT | analog output | DC near VDD/2, 0.8 V peak-to-peak |
| CAP | analog | ground leg of the string, 10 uF to VSS off chip; left open, the loop has unity feedback and oscillates |
| IBIAS | analog input | 10 uA into the pin |
| EN | digital input | 1 enables; 0 stops every current |
| RANGE | digital input | 1 selects 60 dB, 0 selects 46 dB |

## Results

Every figure below is from the schematic netlists, from `signoff run
signoff/lusir.toml` on the circuit of the commit that carries this table,
at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
105 C) and ff_cold (1.98 V, -40 C). The worst corner is given. Noise comes
from `.noise`. Nothing is extracted yet and the model is not built yet.

| Row | Figure | Limit | Worst at | Source |
|---|---|---|---|---|
| function_typ | 0.797 V | 0.755 to 0.848 V | tt | schematic |
| function | 0.777 V | 0.755 to 0.848 V | ss_cold | schematic |
| nf | 6.38 dB | at most 7 dB | ss_hot (5.64 at tt) | schematic, `.noise` |
| nf_stretch | 5.64 dB | at most 3 dB, stretch | tt | schematic, `.noise`, not met |
| gate_resistance | 0.26 ohm | at most 5 ohm | ss_cold | computed from the fingers and rp1, rcp1 |
| gain46 | 46.06 to 46.32 dB | 45.5 to 46.5 dB | ss_cold, ss_hot | schematic |
| gain60 | 59.78 to 60.04 dB | 59.5 to 60.5 dB | ss_cold, ss_hot | schematic |
| gain46_mismatch | 46.07 to 46.36 dB | 45.5 to 46.5 dB | 30 samples at tt | schematic |
| gain60_mismatch | 59.86 to 60.13 dB | 59.5 to 60.5 dB | 30 samples at tt | schematic |
| bw46 | 7.74 MHz | at least 500 kHz | ss_hot | schematic |
| bw60 | 1.64 MHz | at least 500 kHz | ss_hot | schematic |
| thd46 | -59.55 dB | at most -60 dB | ss_hot (-63.6 at tt) | schematic, not met |
| thd60 | -59.85 dB | at most -50 dB | ss_cold | schematic |
| pm46 | 72.7 deg | at least 50 deg | ff_cold | schematic |
| pm60 | 82.9 deg | at least 50 deg | ff_cold | schematic |
| pm_gatebias | 84.0 deg | at least 50 deg | ff_cold | schematic |
| startup | 438 us | at most 500 us | ss_hot | schematic |
| power | 9.35 mW | at most 10 mW | tt | schematic |
| dr46, dr46_stretch, model_nf | | | | the model is not built yet |
| out_offset_mismatch | -78 to +88 mV | -100 to 100 mV | 30 samples at tt | schematic, a row of the project's own |
| switch_junctions | 4.3 mV | at most 300 mV | ss_hot | schematic, a row of the project's own |

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Building and testing

The project needs ngspice, xschem, Magic, Netgen, the SKY130 kit under
`$PDK_ROOT` and `signoff`, the sign-off command, which judges every row of the
specification from the project's benches. Its last line is the verdict, and
only SIGNOFF PASS is signed off. Python 3 with numpy, scipy, pytest and
matplotlib runs the measurement code and its tests.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell into `build/xschem/` and runs the sign-off |
| `make test` | runs pytest, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/lusir.toml BENCH --corner tt` | runs one bench at one corner while designing |

CI runs `.ci/run`, which installs what the project uses and calls `make
test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the five leaf cells as xschem schematics, and the two SPICE levels above them (`lusir_amp.spice`, `lusir.spice`) |
| `benches/` | one ngspice deck per bench, the shared fixture, and the THD post-processing script |
| `lusir/` | measurement code (THD, integrated noise, reading ngspice records) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, project-written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review and the design notes |
