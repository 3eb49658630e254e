# Output stage: series switch at the cascode's drain moved charge with VCC

**Seen.** The plan put each source's series PMOS at its cascode's drain. While the switch is
open, the source keeps pushing its node up to VCC; at turn-on that node falls back to about
ELEC + 0.7 V and its charge goes to the electrode. A first-cut deck of the output stage alone
(ideal-edged control pairs, bench current sources for IIN and IBC, typical corner, no wire load
on the node; run outside signoff with the kit's continuous models) gave, at code 16 equivalent:

| switch placement | 20 kOhm, VCC 2.6 V | 20 kOhm, VCC 5.0 V | change |
|---|---|---|---|
| cascode drain (plan) | 31.34 uA | 32.01 uA | +2.1% |
| cascode source (built) | 30.20 uA | 30.25 uA | +0.2% |

The +2.1% is C * (VCC - ELEC - 0.7 V) per 200 ns turn from the cascode array's drain junctions
and overlap (about 30 fF), with nothing of the wiring counted yet. With the budgeted errors it
would take the trimmed current at 20 kOhm and VCC 5.0 V (the state after reset, VSEL = 7) past 5%.

**Cause.** The node between a switch and the cascode that the switch interrupts swings with VCC.

**Fix.** The switch sits between the source MPk and its cascode MCk. While it is open the
cascode's source falls only until MCk turns off, about 0.2 V below its working point, whatever
VCC is, so turn-on moves about 10 fC. The bias branch has the same switch (MS0, always on, 1/10
size) so all mirror units keep equal Vds. A side benefit: the cascode gate line VCASC now sees a
0.2 V step through Cgs instead of a 3-4 V step through Cgd at each handover. The project's row
`imean_vcc5_typical_code` (drive bench, 20 kOhm, VCC 5.0 V) holds this at every corner.
