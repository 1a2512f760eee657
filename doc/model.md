# LNA model

The model describes the input from the pad to RFOUT as a cascade of noisy
two-ports, each held as a chain matrix with its chain-form noise correlation
(Hillbrand and Russer, IEEE Trans. Circuits and Systems, 1976). It is
evaluated from 2.40 to 2.48 GHz in 10 MHz steps and gives S21, the worst S11
over that band and the NF with the source at 290 K. The equations are in
umbgate/model.py, and umbgate/model_bench.py fills them from runs it makes at
the corner being judged.

## Cascade

The parts follow the signal:

- the pad shunt: pad metal and routing, and each diode group with its series
  resistance and rail, `Y = j w Cpad + sum 1 / (R + 1 / (Ydiode + j w Cwiring))`
- Lg with its series resistance, the routing at GIN, the DC block and the
  1 ohm gate estimate in series
- the gate bias, Rb as a two-port closed by Cb and the BIASSW wiring
- M1 with its source closed through Ls, Ls's resistance and the VSS rail
- M2 with its gate closed through the bypass
- the drain load, Ld in series with the supply feed, and the drain routing
- C1 in series, then C2 with the RFOUT routing in shunt

Every resistive part is at the corner temperature and carries 4 k T Re(Z) or
4 k T Re(Y). Coils keep the fixed series resistance of the level above. We
use one-sided densities throughout, as ngspice and scikit-rf print them, so
the correlation matrices are twice those of the paper. The cascade multiplies
chain matrices and adds `C1 + A1 C2 A1^H`, and scikit-rf turns the final
chain matrix into S-parameters.

Each transistor is a 3-port against its bulk: Y of gate, drain and source,
and the 3 by 3 correlation of their short-circuit noise currents. Closing a
terminal through an admittance solves that node's equation, so
`Y' = Yaa - Yak Yka / (Ykk + Yext)` and the node's noise current, with
4 k T Re(Yext) added, is carried to the other terminals in the same
proportion. With the bulk on the source this is the series feedback of the
paper, in which the Z-form matrices add, and tests/test_model.py checks that.

## Parameters

| Part | Read from |
|---|---|
| M1, M2 | block runs of the devices alone at the whole input's operating point: Y from three AC runs, noise from 14 noise runs, both over the band |
| Dp, Dn | AC at 2.44 GHz of every diode line of the netlist, Dp from the pad's 0 V to VDD_ESD at the corner supply, Dn at 0 V |
| Rb | AC at 2.44 GHz from each end, its body on VSS |
| Cb, Cdc, bypass, C1, C2, core decap | AC at 2.44 GHz of each MIM alone |
| wiring | the `Cw` lines of the extracted core |
| coils, Rdp, Rdn, rails, Cpad, Rgate, routing, supply feed | printed by the whole-input run from the level's own elements |

The M1 block holds every nfet whose terminals all lie on GATE, SOURCE and the
cascode node, so the extracted dummies that carry the shared source and
cascode diffusion come with it, and M2 likewise on CASG, DRAIN and the cascode
node. A wiring capacitor between two nets of one stage goes into that stage's
3-port. One between the supply rails goes into the decap. One between PAD_P
and PAD_N is left out, since both ends sit within 1 % of the pad voltage.
Every other one counts to ground at each model net it touches.

## Transistor noise

The kit's MOS models use `tnoimod = 1` and give no gate-noise or correlation
parameter to read, so the bench fits the noise from runs. Seven runs put a
termination on the gate with the source on ground, and seven more add a
termination on the source. Each run reads the noise current of the shorted
drain, which is `t C t^H` for a transfer vector t known from the measured Y
and the termination. The nine real numbers of C follow by least squares, at
each of the nine frequencies. The bench requires every run to be met within
1e-5, which ngspice's nine printed digits allow.

The source terminations are needed because the bulk takes part of the noise
current. The kit's nfet has a body resistor network, and with every terminal
of the extracted M1 shorted, the noise currents are 0.15 pA/sqrt(Hz) at the
gate, 34.9 pA/sqrt(Hz) at the drain and source and 1.6 pA/sqrt(Hz) at the
bulk. Four noise parameters in the common-source frame cannot carry that
share, and read the NF 0.24 dB low at tt
(doc/failures/model_noise_bulk_current.md).

Lane's least-squares form (Proc. IEEE, 1969) is fitted to the grounded-source
runs as well, and the bench stops when its Fmin, Rn and Yopt differ from those
of the matrix by more than 0.1 %. The bench prints M1's four parameters as
review figures.

## Results

The model bench ran at the five corners on the extracted core (command
below the table). The "spice" columns come from the whole-input transistor
run in the same command, which is the noise bench's circuit with the mode
pins as DC sources at 0 V. Its NF and S21 equal those of the noise and sparam
benches on the same revision at every corner to the fourth decimal.

| Corner | nf_error_db | Model NF | Spice NF | Model S21 | Spice S21 | Model S11 | Spice S11 | Model pad | Spice pad |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.0035 | 2.450 dB | 2.447 dB | 14.47 dB | 14.58 dB | -16.00 dB | -15.99 dB | 657 fF | 635 fF |
| ss_cold | +0.0032 | 1.882 dB | 1.879 dB | 14.63 dB | 14.76 dB | -20.08 dB | -19.49 dB | 683 fF | 676 fF |
| ss_hot | +0.0052 | 3.049 dB | 3.044 dB | 13.32 dB | 13.43 dB | -17.19 dB | -17.75 dB | 704 fF | 699 fF |
| ff_hot | +0.0032 | 2.912 dB | 2.909 dB | 13.48 dB | 13.54 dB | -13.51 dB | -13.37 dB | 622 fF | 592 fF |
| ff_cold | +0.0019 | 1.808 dB | 1.806 dB | 14.80 dB | 14.87 dB | -15.00 dB | -14.75 dB | 607 fF | 572 fF |

These are from revision 57123b4 (Ld 3.9 nH, Lg 7.75 nH, the redrawn ladders
and the LNA array of 20 islands), `signoff sim signoff/umbgate.toml model
--corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2 --out build/final_model`.

S11 is the worst over 2.40 to 2.48 GHz. A corner takes 10 to 20 s. On the
schematic core (`--schematic`, tt) nf_error_db was +0.0008.

The remaining differences come from parts the cascade leaves out:

- VDD moves with the drain current through the bench's 0.5 ohm feed, and Dp
  sees that movement. On the earlier ladders, with the feed shorted in a copy
  of the ff_cold deck, the transistor pad capacitance read 358 fF against the
  model's 356 fF, so the pad and S11 differences at the fast corners were
  this coupling. On the redrawn ladders the pad differs by up to 35 fF at
  ff_cold, and that copy has not been run again.
- The test mux on CASG and the mirror behind BIASSW are left out. With the
  bypass in place they do not show, but under the planted fault below they
  put the model's S21 0.5 to 0.8 dB under the transistor run's.
- Wiring between stages (GATE to DRAIN 0.08 fF, SOURCE to DRAIN 0.8 fF, GATE
  to CASG 1.6 fF) counts to ground at both ends.
- The model refuses frequencies outside the band of its block runs.

## Sweeps

`umbgate/model_sweep.py` runs as a command bench of runs/model_sweep.toml.
At each corner it runs the whole input's operating point at reference
currents for LNA currents of 1.0 to 5.0 mA in 0.5 mA steps, fits M1 and M2
at each, and evaluates the model there. It then scales the whole pad shunt
(diodes, wiring and metal together) to 50 to 300 fF at the nominal bias, with
Lg left at its 7.75 nH. Each corner writes model_sweep.csv and model_window.csv in
its run folder, and `python3 -m umbgate.model_plot build/model_sweep` draws
the figures below and prints the bias window. The run was
`signoff sim runs/model_sweep.toml model_sweep --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 3 --out build/model_sweep`,
on the extracted core. Every curve comes from the model.

![Model S21, NF and worst S11 against LNA current](model_bias.png)

![Model S21, NF and worst S11 against pad capacitance](model_pad.png)

S21 rises and NF falls with current at every corner up to the end of the
sweep. Less pad capacitance detunes the input match, because Lg was chosen
with the pad in place, so S11 gets worse and NF rises slightly as the pad
shrinks.

The bias window is the run of currents around the nominal bias that keeps
the model's NF at or below 5 dB and its S21 at or above 11 dB. Between the
fitted currents M1 and M2 are interpolated linearly, on a 0.01 mA grid. At
the nominal bias, which lies between two fits, the interpolation moved S21 by
at most 0.004 dB and NF by 0.0006 dB.

| Corner | Window | Swept |
|---|---|---|
| tt | 1.46 to 4.95 mA | 1.03 to 4.95 mA |
| ss_cold | 1.37 to 4.95 mA | 1.02 to 4.95 mA |
| ss_hot | 1.83 to 4.96 mA | 1.02 to 4.96 mA |
| ff_hot | 1.84 to 4.95 mA | 1.03 to 4.95 mA |
| ff_cold | 1.37 to 4.94 mA | 1.03 to 4.94 mA |

At every corner together the window is 1.84 to 4.94 mA. S21 at ff_hot and
ss_hot sets the lower edge, and the upper edge is the end of the sweep, not a
limit. The mirror's ratio falls a little at low current, so the targets of
1.0 and 5.0 mA were reached as 1.02 to 1.03 mA and 4.94 to 4.96 mA. Before
the receive margin was retuned (Ld 3 nH, Lg 8 nH) the window was 2.75 to
4.94 mA, with S21 at ss_hot setting its lower edge. The run was on revision
57123b4.

## Planted fault

tests/faults/cascode_bypass_plates.patch draws both bypass plates 3 by 3 um
in place of 30 by 30 um in circuits/lna_passives.sp, a schematic cell, so the
patch alone reaches every bench. M2's gate then follows its source, and the
model reads the smaller plates from its MIM run. In a patched copy of
revision d2e9c9c (the present tuning on the earlier LNA array), with the
model bench at three corners:

| Corner | Model S21 | Spice S21 | Model NF | Spice NF |
|---|---|---|---|---|
| tt | 9.80 dB | 10.66 dB | 2.73 dB | 2.87 dB |
| ss_hot | 8.61 dB | 9.39 dB | 3.45 dB | 3.58 dB |
| ff_hot | 9.49 dB | 10.47 dB | 3.22 dB | 3.38 dB |

The own row model_s21 (at least 11 dB) fails at all three. ss_cold and
ff_cold were not run in the copy; on the earlier tuning (Ld 3 nH) the fault
read 8.70 and 10.11 dB there. The whole `signoff run signoff/umbgate.toml`
reruns the row at every corner under the patch and reports the fault caught
by it.

## Tests

tests/test_model.py runs in about 10 s without signoff. It holds the matched
attenuator (F = 1 + (L - 1) T / T0) and the cascade formula from Pozar, the
degenerated input resistance gm Ls / Cgs from Lee, the noise figure from four
noise parameters, a cascade checked against scikit-rf's noisy networks, and
the series feedback of Hillbrand and Russer. It fits known noise parameters
and a known 3 by 3 correlation, reads a transistor back from written runs,
and checks that a truncated run, a netlist without M1, a stray passive and a
missing print each stop the bench. One test fits M1 as drawn in the schematic
through ngspice, closes its source through 0.5 nH and must match ngspice's
own F - 1 of that stage to 1e-5 (it agreed to 5e-9). The four parameters
alone miss it by 2.7 %.

## Not run

The crossing corners and mismatch samples were not run through the model.
