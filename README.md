# wimtherm-cells

wimtherm-cells is a Python library of ihp-sg13g2 layout primitives and of the bipolar
temperature-sensor front end of an implant tag that is built from them. Every layout is
drawn with klayout.db and the kit's SG13_dev PCells, and every cell has a SPICE schematic
written apart from its layout. The front end follows An Implantable RFID Sensor Tag
toward Continuous Glucose Monitoring, Section III.G.

## 1 Cells

The cells built so far are listed below. m is the number of npn13G2 devices in each of
the two groups Q1 and Q2. Only 2 and 4 are drawn, because a common centroid needs an even
number of devices per group.

| cell              | content                                                                                      | ports             |
|-------------------|----------------------------------------------------------------------------------------------|-------------------|
| npn_array_m2      | common-centroid npn13G2 array with m = 2, one ring of dummies, inside a substrate guard ring | C1 B1 C2 B2 E VSS |
| npn_array_m4      | the same array with m = 4                                                                    | C1 B1 C2 B2 E VSS |
| guard_ring        | closed substrate ring of Activ, pSD, Cont and Metal1 on VSS                                  | VSS               |
| npn_array_m2_pair | two npn_array_m2 abutted with one shared guard-ring side                                     | see below         |
| npn_array_m4_pair | two npn_array_m4 abutted with one shared guard-ring side                                     | see below         |
| guard_ring_pair   | two guard_ring abutted with one shared side                                                  | VSS               |
| unit_mirror       | the p+1 PMOS units of the front end in one row at one pitch with a dummy at each end, their switch pairs above, one NWell in a closed N+ tap ring | VDD VP SEL0 .. SELp SELB0 .. SELBp VBE1 VBE2 |
| unit_mirror_pair  | two unit_mirror abutted with one shared tap-ring side                                        | see below         |
| rppd_array        | the bias resistor's rppd segments in series at one pitch, a dummy at each end, in a guard ring | PLUS MINUS VSS  |
| rppd_array_pair   | two rppd_array abutted with one shared guard-ring side                                       | see below         |
| cmim_array        | cap_cmim units on a grid in a ring of dummy units, 4 x 4 units of 6.4 um (1 pF) as drawn     | TOP BOTTOM VSS    |
| cmim_array_pair   | two cmim_array abutted with one shared Metal5 ring side                                      | see below         |
| bias_generator    | the front end's bias block: an NMOS row, a routing channel and a PMOS row, with its rppd_array under the VSS rail | VDD VSS EN VP VPC |
| select_drivers    | p+1 inverters in one row at the mirror's pitch, SELBk and SELk on Metal2 at the bottom edge in the mirror's order, SELk also at the top edge, Metal1 VDD and VSS rails over an N+ tap and a substrate tap | VDD VSS SEL0 .. SELp SELB0 .. SELBp |
| thermal_frontend  | the front end drawn whole from the cells above, every port a Metal3 pin on the top edge (section 1.1) | VDD VSS EN SEL0 .. SELp VBE1 VBE2 |

The ports of the arrays are described in the table below. In a pair every port except VSS
is repeated for each copy with the suffix _0 or _1 (C1_0 .. E_0, C1_1 .. E_1), and VSS is
shared. In unit_mirror_pair VDD is shared in the same way.

unit_mirror is drawn for the p and the unit and switch sizes of design/sizing.toml. Each
unit is a kit pmos turned so that its source faces the tap ring below and its drain the
switch pair above, and each has its gate contact in the gap to its right. The Metal2 VP
line joins those contacts and runs on over both dummies to the outer edges of their gate
contacts, so it crosses every unit and dummy over its whole width at the same height and
its coupling is the same for every unit. Its overlap with the Activ, the gate poly and the
PCell box of each device of the row must be equal. The two switches of a unit are one
two-finger pmos PCell whose fingers have gates of their own (SELBk on the left, SELk on
the right) and share the unit's drain in the middle diffusion. Every position is read from
the PCells as drawn, because the kit widens source and drain to 0.3 um on a narrower
device. At the chosen sizing (p = 3, units 0.58/3.965 um) the cell measures 11.82 um by
9.18 um (108.5 um2), and 30.54 um by 9.18 um (280.4 um2) at p = 15.

rppd_array holds the bias generator's resistor: the segments of design/sizing.toml upright
at one pitch (eight of 0.5/20.7 um), joined in series in Metal1 at alternate ends from PLUS
to MINUS, with a dummy segment at each end whose heads run to a substrate guard ring on
VSS. The segments' SalBlock, EXTBlock and pSD merge into one region across the row. The
array measures 12.4 um by 25.32 um (314.0 um2). A DC run of its netlist at 27 C gives
85.21 kOhm, which the squares of the sizing table reproduce within 1e-4 with the kit's
260 Ohm per square and 35 Ohm um of end resistance per head, once the width is widened
twice by 6 nm (by the rppd subcircuit and by its model's xw, tests/test_arrays.py).

cmim_array holds cap_cmim units of one size on a grid inside one ring of dummy units. One
Metal5 plate joins the units' bottom plates (BOTTOM) and one TopMetal1 plate their top
plates (TOP), and each dummy's TopMetal1 runs out to a TopVia1 on a Metal5 ring (VSS) that
also holds every dummy's bottom plate. The instance drawn for sign-off is the ADC's 1 pF
sampling capacitor, four by four units of 6.4 um in a ring of 20 dummies, 54.55 um square
(2975.7 um2). The kit's model gives it 999.4 fF (1.5 fF/um2 over 655.4 um2 of MIM and
40 aF/um over 409.6 um of edge), which an AC run at 1 MHz reproduces, so the capacitor
uses 22 % of its area as MIM.

| port   | description                                                              |
|--------|--------------------------------------------------------------------------|
| C1, B1 | collector and base of Q1                                                 |
| C2, B2 | collector and base of Q2                                                 |
| E      | emitter of Q1 and Q2                                                     |
| VSS    | guard ring, substrate of every device, and every terminal of the dummies |

The front end `thermal_frontend` joins the blocks below with npn_array of multiplicity m,
whose Q1 and Q2 are diode connected. Each block is one file in wimtherm/cells/ with a
netlist function that takes the sizing of design/sizing.toml, and the front end is drawn
whole from their layouts (section 1.1).

| block          | content                                                                                               |
|----------------|-------------------------------------------------------------------------------------------------------|
| bias_generator | cascoded self-biased reference with an rppd_array resistor, start-up and power-down, bias VP for the units (drawn, above) |
| unit_mirror    | p+1 PMOS unit sources, each with a PMOS switch to VBE1 and one to VBE2, and two dummies (drawn, above) |
| select_drivers | one inverter per SEL line, giving the complement for the switch pair (drawn, above)                  |

The ports of `thermal_frontend` are listed below. The number of SEL lines follows p.

| port            | kind                                 | description                                                           |
|-----------------|--------------------------------------|-----------------------------------------------------------------------|
| VDD, VSS        | supply                               | supply (1.08 V to 1.32 V) and ground with substrate                   |
| EN              | CMOS input, high at VDD, low at VSS  | high enables the front end, low powers it down                        |
| SEL0 .. SELp    | CMOS input, high at VDD, low at VSS  | one-hot rotation, SELk high sends unit k to VBE1 and the rest to VBE2 |
| VBE1, VBE2      | analog output                        | base-emitter voltages of Q1 (one unit) and Q2 (p units)               |

Logic on a lower supply, such as a 1.0 V digital supply, must drive EN and SEL0 .. SELp
through level shifters to VDD, because a lower high level on EN leaves the power-down
switches of the bias generator partly on and moves the reading far outside the
specification.

The bias reference transistor is the degenerated NMOS, instance `Xreference` of
bias_generator. Its width ratio k to the diode `Xdiode` sets the current with the
resistor.

### 1.1 Front-end layout

The bias generator is placed flipped, with its VDD rail at the bottom and its rppd_array at
the top right. The unit mirror stands in the free top left corner with its switch row up,
or on the resistor where the corner is too narrow, and the select drivers stand over it
with every pin exactly over the mirror's pin of the same name. Each SELBk and SELk is then
joined by one straight Metal2 line, and no two joins cross. SELk leaves the drivers' top
through a Via2 and rises on Metal3 to its pin. A column left of the bias generator carries
the Metal3 straps of VSS, VDD and EN and the Metal2 lines of VBE1, VBE2 and VP, and Metal2
bars join the column to the collector, base and emitter joiners of the HBT array. Every
port is a Metal3 pin on the top edge, and nothing above Metal3 is used.

The mirror stands 0.15 um above the bias generator's VSS rail and the drivers 0.21 um above
the mirror, which keeps each NWell 0.24 um from the substrate tap next to it (NW.f).

Two arrangements are drawn, and the one with the smaller bounding box is kept. They are
listed below with their areas at the chosen sizing as signoff measures them.

| arrangement | HBT array                                    | area at p = 3, m = 2 |
|-------------|----------------------------------------------|----------------------|
| beside      | left of the column, on the bias generator's bottom line, bars above it | 2086.6 um2 (kept) |
| under       | under the bias generator, right of the column, bars between the two      | 2515.0 um2        |

The beside arrangement is kept for the chosen sizing and for every p at m = 2. At m = 4
the under arrangement wins once p reaches 5, where the mirror no longer fits in the corner
and stands on the resistor. Every substrate tap is on VSS: the HBT guard ring, the bias
generator's NMOS rail and its rppd ring, and the drivers' tap.


## 2 Tools

The project needs the tools below.

| tool                          | use                                             |
|-------------------------------|-------------------------------------------------|
| ihp-sg13g2 under $PDK_ROOT    | PCells, layer map, device models and rule decks |
| ngspice 45                    | simulation of the benches and tests             |
| Magic and Netgen              | layout tools called by the sign-off             |
| klayout (Python module, PyPI) | drawing and the matching check                  |
| Python 3.11                   | library and tests                               |
| GNU make                      | build, checks and tests                         |
| signoff                       | sign-off command                                |

The sign-off is `signoff run signoff/thermal_frontend.toml`, and a run is signed off only
when its last line is SIGNOFF PASS. The configuration includes the locked limits file
signoff/thermal_frontend.limits.toml, which is an unchanged copy of the specification's
lock. Open items are listed in signoff/pending, which CI prints after every run.

## 3 Set-up

With the kit, ngspice, Magic, Netgen and signoff installed and PDK_ROOT set, a fresh
machine needs one command for the main job and one for the tests.

| job      | command                                                                 |
|----------|-------------------------------------------------------------------------|
| main job | `sudo apt-get install -y python3.11 python3.11-venv make rsync && make` |
| tests    | `sudo apt-get install -y python3.11 python3.11-venv make && make test`  |

`make` creates the virtual environment .venv from requirements.txt and writes every GDS
and schematic under build/. It then runs `make check-matching` and after that the
sign-off. The tests run ngspice, so they need the kit and ngspice as well.

bias_generator is drawn from the same device table as its schematic, so a change of the
table changes both. Its NMOS row stands on a VSS rail over a substrate tap, its PMOS row
hangs under a VDD rail over an N+ tap in one NWell, and a routing channel lies between them.
Every device stands upright with its gate contact on the channel side, except the PMOS
copies p1, p2 and p3, which are turned side by side so that their 5.67 um gates do not
stretch the row. Supply terminals run down to their rail in Metal1, and every other
terminal rises into the channel, in Metal1 from the NMOS row and in Metal3 from the PMOS
row, so that the two never meet. Each net gets a Metal2 track in the channel, and nets
whose spans do not overlap share one (left-edge packing). The bias core pairs are matched
rows with a tied dummy at each end: the PMOS copies with their gates joined by one poly
bar, and the k reference devices upright with the diode in their middle (R R D R R at
k = 4). The four start-up pull-ups are stacked with their gates merged and joined in series
at alternate ends. The rppd_array lies under the VSS rail, its guard ring joined to the
rail, with MINUS tied to that ring and PLUS reached by RS in Metal2 beyond the rows' right
end. EN, VP and VPC leave on their tracks at the left edge. At the chosen sizing the cell
measures 39.95 um by 31.16 um (1244.7 um2), of which the resistor's corner leaves about
14.6 um by 12.9 um free at the bottom left.

select_drivers holds one inverter per SEL line, each a kit nmos and pmos standing upright
in one column with one gate. The drains are joined on the left stripe, and the gate contact
stands right of them. SELBk leaves the drains on Metal2 for the bottom edge, and SELk runs
on Metal2 from the top edge through the gate contact to the bottom edge. The columns stand
at the mirror's pitch, and SELk lies right of SELBk by the mirror's spacing of its two
switch gates (1.56 um and 0.51 um at the chosen sizing), so the bottom edge holds the
mirror's top-edge pins in their order. A larger pitch can be given, and a pitch or spacing
below the inverter's own smallest (1.02 um and 0.46 um) is refused. At the chosen sizing the
cell measures 6.11 um by 2.75 um (16.8 um2), and 24.83 um by 2.75 um (68.3 um2) at p = 15.

## 4 Own checks and CI

`make check-matching` is the project's own layout rule. It reads the GDS of npn_array_m2,
npn_array_m4, unit_mirror, rppd_array, cmim_array, bias_generator, guard_ring,
guard_ring_pair and thermal_frontend with klayout.db, and the cell name says what the cell
must hold. An npn_array_m<m> holds npn13G2 devices inside one guard ring, unit_mirror holds
the PMOS unit row and its switch pairs inside one N+ tap ring, rppd_array holds one row of
rppd segments inside one guard ring, cmim_array holds a grid of cmim units inside a ring of
dummies, bias_generator holds the two matched rows of its bias core, guard_ring holds one
ring, and guard_ring_pair holds two rings that share their middle side, ring 0 on the left
and ring 1 on the right. The ring cells hold no device. A cell of any other name is judged
by the npn_array_m<m>, unit_mirror, bias_generator, rppd_array and cmim_array instances
that it places, and a cell that places none is an error. A GDS given to the check must
hold exactly one top cell, and a GDS with none or several is an error. The number of
mirror units (p + 1), of references (k) and of HBT devices per group in the front end (m)
is taken from the sizing file, design/sizing.toml unless `--sizing` names another, and not
from the drawing. A sizing file that is missing or unreadable, or that lacks a positive p,
k or m where the rule needs it, is an error.

The collector, base and emitter of each device are read on the Metal1 under the C, B and E
labels that the npn13G2 PCell places on them. The check fails unless all three terminals
of a dummy are on VSS, the collector, base and emitter of Q1 are on C1, B1 and E and those
of Q2 on C2, B2 and E, no net carries two port labels, the centroids of Q1 and Q2 lie
within one database unit of each other, each device lies within 200 database units of its
grid position, each dummy position holds a device, and each ring is closed, has contacts
and is on VSS with no device outside it. The 200 units apply to x and y separately and
not to the distance, so a device 200 units off in both x and y passes. A fault names a
device by its position and terminal, a cut ring by its side and, in the pair, by its ring,
and a short by both nets. An array with nothing on EmWind (no device), TEXT, Metal1 to
Metal3, Via1 or Via2 can't be judged and is an error, as is an unreadable GDS. Errors and
faults both fail the run, and all faults found are reported. The check also stands in for
lvs of guard_ring and guard_ring_pair, which signoff cannot compare because their
schematics hold no device.

In unit_mirror the PMOS devices are found by the MOS4 extractor of klayout.db (gate poly
over Activ under pSD in the NWell) on the flattened cell, and the port labels on Metal1 and
Metal2 name their nets. A device alone on its Activ stands in the unit row, and the two
devices on one Activ are the switch pair of the unit below them. The p + 1 units of the
sizing are placed in the row where the most row devices and switch pairs agree with them,
so a switch pair moved along the row leaves every unit and dummy with its own name. The
source of a device is the diffusion below its gate. The check fails unless the conditions
below hold.

- Every unit and dummy has the same W, L and orientation, and lies within 4 database units
  of its position at the row's pitch.
- A dummy stands at each end of the row, with gate, source and drain on VDD.
- Every unit has its gate on VP and its source on VDD.
- One switch pair stands over each unit, within 4 database units of its position in the
  row above. The pair of unit k has its gates on SELBk and SELk, its outer diffusions on
  VBE1 and VBE2 and its middle diffusion on the drain of unit k. There are p + 1 pairs,
  and the SEL port labels run from SEL0 to SELp.
- The N+ tap ring (Activ and Metal1 outside pSD) is closed around every device, has
  contacts and is on VDD.

The 4 units apply to x and y separately. They lie below the 5 nm drawing grid, so every
displacement that can be drawn fails. A device is named by its role and position (left
dummy, unit k, right dummy or switch pair k), and the messages of unit_mirror begin as
listed below.

| fault                              | message begins with                                   |
|------------------------------------|-------------------------------------------------------|
| dummy missing                      | dummy position holds no device                        |
| tap ring cut, missing or empty     | tap ring is not closed (then the cut side)            |
| terminal off its net               | the device, then "has its" and the terminal           |
| device off its position            | the device, then "is" and its offset in dbu           |
| switch pair over no unit           | the pair, then "stands over no unit of the row"       |
| pair count off the sizing          | the sizing (p = p) needs p + 1 switch pairs           |
| SEL labels off the sizing          | the SEL labels drawn, then "drawn, where the sizing"  |

A unit_mirror without a PMOS device, or with nothing on Activ, GatPoly, pSD, NWell, Cont,
Metal1, Via1, Metal2 or the text layers of Metal1 and Metal2, can't be judged and is an
error.

rppd_array and cmim_array are also read on the flattened cell. A segment of rppd_array is
one PolyRes body, and its heads are the GatPoly shapes that touch the body at either end.
The net of a head is traced through Cont and Metal1 and named by the port labels on
Metal1. A unit of cmim_array is one MIM shape. Its top plate is the net that the MIM reaches
through Vmim, and its bottom plate is the Metal5 under the MIM. These nets are traced
through TopMetal1, TopVia1 and Metal5 and named by the labels on TopMetal1 and Metal5.
Segment 1 is the one whose head is on PLUS and segment n the one whose head is on MINUS,
and the units are the devices with a plate on TOP or BOTTOM. rppd_array passes when the
conditions below hold.

- Every segment and dummy has the same W, L and orientation, lies wholly under SalBlock
  and lies within 4 database units of its position at the row's pitch.
- Every position from segment 1 to segment n holds one segment, and a dummy stands at each
  end of the row with both heads on VSS.
- Neighbouring segments are joined in Metal1 at alternate ends, segment 1 has its free head
  on PLUS and segment n on MINUS, and each joint reaches only its own two heads and carries
  no port label.
- The guard ring is closed around every segment, has contacts and is on VSS, as in an npn
  array.

cmim_array passes when the conditions below hold.

- Every unit and dummy has the same W and L and lies within the same 4 database units of
  its position on the grid, which has one pitch in x and one in y.
- Every position of the ring around the units holds a dummy with both plates on VSS.
- Every position inside the ring holds a unit with its top plate on TOP and its bottom
  plate on BOTTOM.

The 4 units apply to x and y separately, as in unit_mirror, so a move of one drawing grid
step fails. A device is named by its role and position (left dummy, segment k, right
dummy, unit or dummy), and the messages of both arrays begin as listed below.

| fault                              | message begins with                                        |
|------------------------------------|------------------------------------------------------------|
| dummy missing                      | dummy position holds no device (then the end or ring side) |
| segment or unit missing            | segment position or unit position holds no device          |
| head or plate off its net          | the device, then "has its" and the head or plate           |
| joint cut                          | both segments, then "are not joined"                       |
| joint on a port or another head    | the joint of segments k and k+1                            |
| device off its position            | the device, then "is" and its offset in dbu                |
| device of another size or turn     | the device, then "is" and its W and L or its orientation   |

A row without a head on PLUS or MINUS, or an array without a plate on TOP or BOTTOM,
fails because its positions are unknown. An rppd_array with nothing on PolyRes, SalBlock,
GatPoly, Cont, Metal1, Metal1.text, Activ or pSD, and a cmim_array with nothing on MIM,
Vmim, TopMetal1, TopVia1, Metal5 or the text layers of TopMetal1 and Metal5, can't be
judged and is an error.

In bias_generator both MOS kinds are extracted on the flattened cell, NMOS on N+ Activ
outside the NWell and PMOS on P+ Activ inside it, with the port labels naming their nets.
The PMOS copies are the PMOS with the gate on VP and one diffusion on VDD. The references
are the largest set of NMOS that share a gate net, a drain net and a diffusion net that
reaches an rppd head. The diode is the NMOS on the references' gate net with one diffusion
on VSS, in their row or of their size. Of several candidates, one of the references' size
comes first, then one in their row, then the one nearest the middle of the references. A diode that has lost those nets is taken by its
place, as the untied NMOS of the references' size between the dummies of the reference row.
Where the row holds fewer connected devices than the k + 1 of the sizing, the span is
widened to k + 1 positions, and an untied device on it is named as a reference and counted.
The check fails unless the conditions below hold.

- The copy row holds three copies (p1, p2 and p3, in every sizing), and the reference row
  holds the k references of the sizing and the diode.
- The copies stand in one row, and the k references and the diode in another, each at one
  pitch within 4 database units, with one W and L and one orientation, the source on the
  same side of the gate for every device.
- The diode stands inside the reference row with k//2 references on its left and the rest
  on its right (R R D R R at k = 4).
- A dummy of the row's size with gate, source and drain on the supply (VSS for the
  reference row, VDD for the copies) stands at each end, on the pitch in the reference row
  and in line beside the end copy in the copy row, where the nearest device within two
  copy pitches of the end copy is taken as its dummy.
- The generator places exactly one rppd_array, and that array passes its own rule as
  placed (see below).

A device is named by its role (copy, reference, diode, or a dummy of either row) and its
position, and the messages begin as listed below.

| fault                              | message                                                                  |
|------------------------------------|--------------------------------------------------------------------------|
| device off its position            | the device, then "is" and its offset in dbu                              |
| device of another size or turn     | the device, then "is" and its W and L or its orientation                 |
| source on the other side           | the device, then "has its source on the" and the side                    |
| diode out of the interleaving      | the diode, then where it stands against the interleaving                 |
| dummy missing                      | dummy position holds no device, or the end of the copy row holds no dummy |
| dummy terminal off the supply      | the dummy, then "has its" and the terminal                               |
| copies or references off the count | the row, then "holds" and the count                                      |
| diode missing                      | no diode NMOS stands in the reference row                                |
| diode or reference off its nets    | the device, then "has" and the nets                                      |
| fault of the placed rppd_array     | rppd_array at x,y dbu, then the array's own message                      |
| rppd_array not placed              | bias_generator holds 0 rppd_arrays                                       |

A bias_generator without copies or references, with two sets of NMOS that could each be
the references or two candidates for the diode, or with nothing on a layer that the rule
reads (the mirror's layers, PolyRes, Via2 and Metal3), can't be judged and is an error.

Every npn_array_m<m>, unit_mirror, bias_generator, rppd_array and cmim_array instance in
the checked cell, at any depth of its hierarchy, is judged by the rule of the standalone
cell as placed. A placed cell with a rule is not searched further, so the rppd_array inside
a placed bias_generator is judged by the generator's rule. The cell is copied into its own
frame with its hierarchy kept, and the parent's shapes over it are added. These are the
shapes within the cell's footprint (its own shapes merged, with holes filled) and within
the rest of its bounding box that no other instance covers. A neighbour that stands in the
bounding box is therefore left out, as the unit mirror and the select drivers are in the
front end, where they stand inside the bias generator's box. Note that a shape drawn in the
parent beyond the bounding box of what the cell itself still holds is not counted, so a
guard ring moved whole out of a flattened npn_array into the parent reads as missing.

The port labels of a placed cell are taken from the parent's nets, traced through Activ,
poly, Cont and the metal stack up to TopMetal1. A parent label that ends in _<n> (PLUS_0 in
the pair cells) names the port without its suffix. Inside a bias_generator, MINUS and the
dummies are tied to VSS and PLUS is the source net of the references, so the VSS net
carries the names MINUS and VSS there and their join is no short. Every fault of a placed
cell is reported in the parent's result after the cell's name and origin, with positions in
the cell's own frame, and a nested cell adds its own name and origin
(bias_generator at 0,0 dbu: rppd_array at 36580,-6800 dbu:). A placed cell that can't be
judged, for example one without port labels, is a fault of the parent.

thermal_frontend must place exactly one npn_array_m<m> with the m of the sizing, one
unit_mirror and one bias_generator. Any other count, and any placed cell of another kind,
is a fault (thermal_frontend holds 0 unit_mirrors, where its schematic holds 1). The mirror
is judged for the p + 1 units of the sizing, and the generator for the k references and
its one rppd_array. The front end labels VDD, VSS, EN, SEL0 to SELp, VBE1 and VBE2 only,
so the ports of its placed cells are named as the table below gives.

| port of the placed cell                        | parent net                                                                 |
|------------------------------------------------|----------------------------------------------------------------------------|
| C1 and B1, C2 and B2, E and VSS of npn_array   | VBE1, VBE2 and VSS, because Q1 and Q2 are diode connected                  |
| VDD, VSS, EN, SELk, VBE1, VBE2 of other cells  | the label of the same name                                                 |
| VP                                             | the one unlabelled net on PMOS gates of both the bias generator and the mirror |
| SELBk                                          | the unlabelled net that an NMOS drives with its gate on SELk and its source on VSS (driver k) |

A device belongs to a placed cell when its channel centre lies in that cell's footprint. A
VP or SELBk that can't be traced to exactly one net fails the front end with a fault that
names it (no nets without a label join the PMOS gates of bias_generator and unit_mirror,
so VP can't be named), and the placed cells then report the terminals on it as unnamed.

Note that the generator's Metal1 that ties its resistor's ring to the VSS rail runs along
the whole ring side that faces the rail. A Metal1 cut across that side is bridged by it and
is no fault, while a cut in Activ or pSD there is.

The readout (wimtherm/readout.py) turns the VBE1 and VBE2 of the p+1 rotations of one die
into a reading T = A mu + B. alpha is trimmed in closed form at 35 C and 1.20 V and then
rounded to the stored trim code, an unsigned 16-bit number in steps of 1/1024 (codes 1 to
65535). The rounding leaves each die an error of its own at the trim point, under 0.01 C.
The constants A and B are fitted by `make constants` on the typical schematic from 20 C to
50 C and written into the generated part of design/sizing.toml together with a digest of
the sizing, and the readout refuses constants of another sizing. The sizing study writes
the sizing and its constants together (section 5). After a hand change of the sizing or of
a cell's netlist, `make constants` must be run and its result committed.

The benches are command benches in wimtherm/benches/, which signoff and the sizing study
share. Each writes its own deck around the model header and netlist that it is
given, runs ngspice through wimtherm/spice/runner.py (once, and twice for noise) and prints
one figure.

| bench     | figure     | what one run does                                                                                      |
|-----------|------------|--------------------------------------------------------------------------------------------------------|
| accuracy  | error_c    | every rotation at 35 C and 1.20 V (trim) and at the row's temperature and supply, one die             |
| supply    | current_ua | current from VDD with EN high for every rotation, the largest is printed                              |
| vdd_shift | shift_c    | readings at 1.08 V and 1.32 V against 1.20 V at the row's temperature, with the 35 C, 1.20 V trim     |
| settling  | time_us    | one 60 us transient from the EN-low operating point with rotation 0 held, against the DC reading      |
| powerdown | leakage_na | current from VDD with EN low                                                                           |
| dvbe      | error_pct  | dVBE averaged over the rotations against (kT/q)ln(p)                                                   |
| sampled_load | error_c | each unit ranked in its own rotation, the weakest held, 5 us phases of a discharged 1 pF load at 100 kHz with a 10 ns step, the worst phase against DC |
| noise     | reading_c  | rms noise of the linearised reading T = k1 VBE1 + k2 VBE2 from 1 Hz to 100 Hz, noisiest rotation       |

A bench exits non-zero only when the simulation fails: an error in the log, a missing,
garbled or non-finite value, or a value of 1e30 or more, which is ngspice's mark of a
failed computation. A circuit that simulates but does not work prints a figure that fails
its row and says why on stderr, because signoff counts a non-zero exit as a crash and not
as a caught fault. The failing figures are listed below.

| bench                            | circuit that does not work                                | figure printed                   |
|----------------------------------|-----------------------------------------------------------|----------------------------------|
| accuracy, vdd_shift, sampled_load | a VBE outside 0.3 V to 0.9 V, no dVBE, a trim code out of range, a dead held unit | the reading taken as -273.15 C, so the error is -(273.15 + T) C |
| settling                         | last reading more than 0.1 C or last supply current more than 2 % from DC | the whole 60 us window |
| dvbe                             | no dVBE                                                   | -100 %                           |
| powerdown                        | current flowing into VDD                                  | that current, negative           |

The noise bench trims the die's alpha, solves the operating point of every rotation and
places the reading of each, linearised there (k1 = -A alpha VBE2 / D^2 and
k2 = A alpha VBE1 / D^2, with D = VBE1 + alpha dVBE), as a controlled source beside the front
end. A noise sweep with 20 points a decade gives each reading's density, which is
integrated from 1 Hz to 100 Hz on a power law between points, so a 1/f density integrates
exactly. Its row, reading_noise, is the project's own 0.1 C resolution target at tt, ss
and ff, and runs/reading_noise/report.md gives the density and its contributors.

The settling and sampled_load benches hold one rotation and compare it with its own DC
values, read with the die's own trimmed alpha. The settling transient uses gear
integration, because the trapezoidal rule stopped with a NaN on the thermal node of the
npn13G2 at ss.

The select lines are driven from one voltage, ROT, and EN and the selected SEL line follow
VDD, so that one DC sweep of ROT, or of ROT and VDD, gives the operating point of every
rotation and supply. Only the sweep's first point needs gmin stepping, and each later one
starts from its neighbour's solution. Such a start stopped up to 23.5 uV short of the
solution on one extracted die with ngspice's default reltol of 1e-3, so the benches run
at reltol = 1e-5, where the sweep lies within a nanovolt of separate operating points
(tests/test_benches.py, runs/frontend_layout/report.md).

The sampled_load transient stops 1 us after the first phase. Where VBE1 and VBE2 are then
back within 10 nV of their values at the start, the front end is back at its DC point with
the sampling switch open, as it was at the start, so every later phase repeats the first
and the first phase is the figure. Otherwise the run resumes and every phase of the five
is read. A die near the sampled-load
floor (0.11 mV left on VBE1 after a phase) is still 0.45 uV off after 1 us and is read
through every phase, and once back within 10 nV its later phases repeat the first within
0.1 % (tests/test_sampled_load.py).

The runner prints every value through an ngspice vector and `print` with twelve digits,
because `echo` keeps six (1 uV on a VBE, about 0.003 C in a reading). It fails a run that
exits non-zero, writes no log or has not finished after 600 s. The slowest bench run, a
sampled_load run that reads all five phases, takes about 21 s of CPU on the extracted
netlist, so the bound only ends a run that has hung.

## 5 Sizing study

`python -m wimtherm.sizing.study` sizes the front end for least area with an Optuna TPE
study of a fixed seed. Its parameters are the unit W and L, the W and L of the bias PMOS
copies (bias_core, apart from the unit because their offset moves the reference current),
p, the unit current, m and the length of the reference NMOS and its diode. The rppd segment
length is tuned in each trial until the typical unit current lies within 2 % of the drawn
value. A trial runs the stages below in order and is pruned at the first one it fails.

| stage       | what runs                                                                                          |
|-------------|----------------------------------------------------------------------------------------------------|
| area        | resistor tuning and the drawn area of wimtherm/sizing/area.py; pruned unless it beats the best, or where a drawn MOS PCell has no contact on its source or drain |
| corners     | supply at tt, ss and ff, then A and B fitted on the typical schematic, then accuracy, vdd_shift and the reading noise of rotation 0 at each corner |
| transients  | settling and sampled_load at ss, 20 C, and the weakest ss unit times 1 - 3 sigma against 165 nA   |
| monte_carlo | 30 samples, each in its own processes: accuracy at 20 C and 50 C at tt and ss, and supply at 50 C at tt and ff |

The Monte Carlo stage judges each figure with its row's statistic, the reading as mean
plus and minus three sigma and the supply as mean plus three sigma, at the corners where
mismatch bites (ss for the reading, ff for the supply). It takes sigma at its 95 % upper
confidence limit from the chi-square distribution (1.28 times the sample sigma for 30
samples), because a point chosen for least area sits on the edge of its rows and 30
samples see about two sigma. The supply runs first, and each figure is judged as soon as
it is known.

A pruned trial reports the number of checks it passed as its step and the relative excess
of the figure it missed as its value. Optuna's TPE ranks pruned trials by their last step
and then by that value, so the search is led toward the feasible region before any trial
has reached it. The sampler is multivariate, because the feasible region is a joint one (a
large unit, for the reading noise, at a current that p + 4 branches can carry within the
supply row).

The corner stage runs accuracy and supply at 20 C and 50 C and vdd_shift at 50 C only,
because those ends of the range gave the worst figures in every signoff run so far. It
runs the supply first, because a trial that draws too much is the cheapest to find, and
the reading noise of rotation 0 alone, because the nominal die's units are equal. The
chosen sizing is judged by the whole sign-off afterwards. A trial whose bench output is
missing or garbled fails and never counts as feasible, and one whose circuit does not work
is pruned at that stage. The study exits non-zero when any trial has failed, so a short
study of failed trials never passes CI.

Every MOS lies inside the range of the sg13_lv models, W 0.15 um to 10 um and L 0.13 um to
10 um per finger, and a width under 0.3 um is a multiple of 10 nm, because the kit's PCell
draws no contacts otherwise. The netlist writer (wimtherm/cells/devices.py) refuses any
other device, the study's ranges end at 10 um and its widths under 0.3 um step by 10 nm. A
longer device is a series stack, as the start-up pull-up is (startup.pullup_stack).
`python -m wimtherm.sizing.legal` brings a written point inside these rules and lists
every change, with its reason, in the header of the sizing file. The record of the study
then keeps the study's own point.

The area of a trial is the bounding box of the front end that the generators draw for it,
in the smaller of its two arrangements (section 1.1), once every device's PCell has passed
its check. A drawing takes about 0.1 s. The first two rounds ran before the layout existed
and used a packing of the devices' PCell boxes, which gave 2172 um2 for the chosen sizing
against the 2086.6 um2 that signoff measures on its present layout.

Each worker has its own run folder, and the workers default to the core count. The
storage is a SQLite file under build/study/NAME/ unless `--storage` gives a PostgreSQL
URL, with which several processes or machines run the same study. `--write FILE` writes the
chosen point, the record of its study and its readout constants into a sizing file. The
study prints a line for every finished trial and writes build/study/NAME/area_supply.svg,
the area of every feasible trial against its supply current.

`.ci/study` runs a short single-worker study on SQLite and a short two-worker study on a
throwaway PostgreSQL cluster, both bounded by their trial counts.

## 6 CI

`.ci/run` is the CI job. It installs the Debian and PyPI packages that it uses (PostgreSQL
among them), runs the tests, the short studies and the whole sign-off, and prints
signoff/pending. On two cores it took 47.7 minutes and 89.2 CPU minutes at the
commit of runs/frontend_layout/report.md, most of it in the 1085 accuracy runs of the
temp_error rows on the extracted netlist.

The planted faults are [[fault]] entries of signoff/thermal_frontend.toml. Each is a patch
under tests/faults/ whose first lines say that it is a deliberate test bug, and each build
step is `make gds`, which redraws every GDS and netlist in the patched copy. The faults
are listed below.

| fault                | patch applies to                                   | must fail                   |
|----------------------|----------------------------------------------------|-----------------------------|
| emitter_open         | npn_array layout                                   | lvs:npn_array_m2            |
| guard_ring_removed   | guard_ring layout                                  | matching check              |
| dummy_removed        | npn_array layout                                   | matching check              |
| swapped_devices      | npn_array layout                                   | matching check              |
| bias_width_doubled   | bias_generator device table (schematic and layout) | spec:supply_current_corners |
| startup_removed      | bias_generator device table and NMOS row           | spec:settling_corners       |
| bias_pair_flipped    | matched-row drawing (first reference mirrored)     | matching check              |
| mirror_spacing_cut   | unit_mirror layout                                 | drc:unit_mirror             |
| mirror_dummy_removed | unit_mirror layout                                 | matching check              |
| mirror_ring_removed  | unit_mirror layout                                 | matching check              |
| rppd_dummy_removed   | rppd_array layout                                  | matching check              |
| cmim_dummy_removed   | cmim_array layout                                  | matching check              |

bias_width_doubled and startup_removed change the bias generator's schematic and its
layout alike, and the faulted layout is still clean in drc and lvs. `make gds` redraws the
front end around the faulted bias generator, and their spec rows simulate signoff's
extraction of that layout.

The findings of the design review are listed in doc/design_review.rst, each with its
severity, its fix and the test or run that covers it.
