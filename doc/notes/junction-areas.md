# Junction areas on the kit's devices

No netlist of SAIRO gives source or drain junction geometry, so every BSIM-CMG instance runs with zero junction area and perimeter. We checked whether passing them from `nfin` would change anything.

## What the model does

The ASAP7 cards leave their junction section empty, but that does not make the junction parameters zero. The BSIM-CMG source that the kit's OSDI model is built from (version 111.0.0, in the kit's `bsimcmg` folder) then applies its own defaults, and with `bulkmod = 1` on every card it uses them:

| parameter | default | use |
|---|---|---|
| `cjs`, `cjd` | 5e-4 F/m² | bottom junction capacitance, times `asej` or `adej` |
| `cjsws`, `cjswd` | 5e-10 F/m | sidewall junction capacitance, times `psej` or `pdej` |
| `cjswgs`, `cjswgd` | 0 | gate-edge sidewall, times the fin width and count |
| `jss`, `jsd` | 1e-4 A/m² | bottom saturation current, times the area |
| `jsws`, `jswgs` | 0 | sidewall and gate-edge saturation current |

The instance parameters are `asej`, `adej`, `psej` and `pdej`, all zero by default. Junction capacitance and leakage are zero only because the areas and perimeters are.

## The runs

We took one fin's junction as the fin's footprint between two gates: the card's `tfin` of 6.5 nm by 34 nm (a 54 nm gate pitch less the 20 nm gate), which gives 2.21e-16 m² and an 81 nm perimeter, scaled by `nfin`. Three variants were run at each corner: no geometry, the area alone, and the area with the perimeter. The decks are plain ngspice files on the kit's cards with one thread, run outside the project. A 2-fin device of the ring with the area and perimeter reads:

```
Nn y a 0 0 nmos_slvt l=20n nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.62e-7 pdej=1.62e-7
```

- One 4-fin `nmos_slvt` with its gate at 0 V: the drain current at `vdd` (off current), and the drain capacitance from an AC run at 1 GHz with the drain at `vdd`. The same for a 4-fin `pmos_slvt` with its drain at 0 V.
- A five-stage ring of 2-fin `slvt` inverters with no wire load: the frequency over five periods after the second, trap, 0.2 ps step.

| corner | variant | off current, n | drain capacitance, n | drain capacitance, p | ring |
|---|---|---|---|---|---|
| tt, 0.70 V, 25 °C | none | 5.4916 nA | 45.12 aF | 45.12 aF | 48.37 GHz |
| tt | area | 5.4916 nA | 45.46 aF | 45.46 aF | 48.32 GHz |
| tt | area and perimeter | 5.4916 nA | 181.4 aF | 181.4 aF | 33.09 GHz |
| ss, 0.665 V, 125 °C | none | 52.351 nA | 42.24 aF | 42.21 aF | 37.87 GHz |
| ss | area | 52.351 nA | 42.58 aF | 42.55 aF | 37.82 GHz |
| ss | area and perimeter | 52.351 nA | 179.5 aF | 179.5 aF | 24.95 GHz |
| ff, 0.735 V, -40 °C | none | 0.54899 nA | 48.00 aF | 48.00 aF | 58.33 GHz |
| ff | area | 0.54899 nA | 48.34 aF | 48.34 aF | 58.27 GHz |
| ff | area and perimeter | 0.54899 nA | 183.4 aF | 183.4 aF | 41.92 GHz |

## Reading

- The area alone adds about 0.09 aF a fin and slows the bare ring by 0.1 %. It changes nothing that SAIRO measures.
- The off current does not move in its fifth digit in any variant, since the default area current is 1e-4 A/m² (about 2e-20 A a fin) and the sidewall currents default to zero. Junction leakage stays out whatever the geometry.
- The perimeter brings in the default sidewall capacitance, 34 aF a fin at a 0.7 V reverse bias. On 4 fins that is 5e-10 F/m times 324 nm, or 162 aF at zero bias, reduced to 136 aF by the default grading. It is three times the device's own drain capacitance, and the bare ring runs 28 to 34 % slower. The default is a planar figure of the model, not a value of the kit, which gives no junction data at all.

Passing the junction geometry from `nfin` therefore changes the circuit only through a default that the kit never set.

## What the netlists do

The netlists stay without junction geometry. The area term, the only one that a fin's footprint defines, changes nothing. The sidewall term would bring in the model's planar default of 5e-10 F/m along a perimeter that a fin's raised source and drain do not have, and the kit gives no figure to replace it. The estimated wire load on every net (`cwire`, 0.15 fF) stays the stand-in for the capacitance that layout adds, and the doubled wire loads show how the margins move when it grows.
