# purse_sup3v3 netlists

One `.subckt` per file, named `purse_sup3v3_<part>`, kit devices only (IHP
SG13G2: `sg13_hv_nmos`, `sg13_hv_pmos`, `sg13_lv_nmos`, `sg13_lv_pmos`,
`npn13G2`, `rhigh`, `rppd`, `cap_cmim`, as X-instances). No B/E/G/F/H element,
no ideal switch, no `.model sw`, no ideal source inside a subcircuit: those
belong to benches only. No `.lib`/`.include` of models in these files: the
bench adds the corner's model lines.

Instance forms (see `../../../../shared/notes/sg13g2-toolchain.md`):

```
XM1 d g s b sg13_hv_nmos w=1u l=1u ng=1 m=1
XQ1 c b e vss npn13G2 Nx=1            ; 4th terminal: substrate
XR1 p m vss rhigh w=1e-6 l=100e-6 m=1 b=0
XC1 p m cap_cmim w=10e-6 l=10e-6 m=1
```

## Domains and shared nets

| net | meaning |
|---|---|
| `vdd` | the monitored 3.3 V rail and the block's supply (0…3.6 V) |
| `vss` | ground |
| `vddl` | internal ≈1.2 V logic rail (controller, comparator output, oscillator) |
| `pbias` | gate of the PTAT bias mirror: an sg13_hv_pmos W=2u L=20u, source at vdd, with its gate on `pbias` carries I_gen = 50 nA PTAT at 27 °C. Any block takes bias by its own hv PMOS from `pbias` (scale W or m) |
| `vs` | sense node: divider tap, bandgap-comparator bases, trim-DAC sinks |

Logic signals from the controller are in the `vddl` domain (0/1.2 V) and may
drive sg13_hv NMOS gates directly.

## Parts

| file | subckt and pins |
|---|---|
| `purse_sup3v3_bgcomp.spice` | bandgap comparator: `vdd vss vs vddl cmp ...` |
| `purse_sup3v3_bias.spice` | PTAT bias generator with start-up, vddl regulator, vddl power-good |
| `purse_sup3v3_divider.spice` | RT, RH, RB and the hysteresis switch |
| `purse_sup3v3_trimdac.spice` | 16 unit sinks + 4 dummies + 6-bit fine DAC |
| `purse_sup3v3_osc.spice` | RC timebase |
| `purse_sup3v3_filt.spice` | glitch filter |
| `purse_sup3v3_out.spice` | rst_n output stage, hold device, level shifters |
| `purse_sup3v3.spice` | top: wires the parts and the controller ports |
