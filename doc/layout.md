# Layout

The core and the amplifier's input pair are drawn; the other blocks are still schematics. One gdstk
script (layout/amavref_layout.py) places and wires both cells. Its unit devices come from the
kit's own Magic generators (layout/units.tcl), and the PNP is the kit's
pnp_05v5_W3p40L3p40 cell placed as it is. `make layout` writes build/layout/amavref_core.gds and
build/layout/amavref_pair.gds, and `make pictures` redraws the two pictures in doc/.

## Core

![core](amavref_core.png)

The core is 428 by 316 um (134,960 um²), against 808 by 171 um (138,424 um²) for the one-row core
before it. We placed it as three groups:

- Two rows of 65 res_high_po_5p73 units of L = 110, each row in its own guard ring, the upper row
  straight above the lower. In most columns the two units belong to one string and are joined by a
  short first-metal link across the strip between the rows, so every string has as many units in
  the upper row as in the lower one. A dummy closes each row at both ends.
- The PNP array above R1: the 3 by 3 (Q1 in the centre) inside a ring of
  16 dummy PNPs whose emitters are tied to their base and collector, so that every Q2 has a
  neighbour on each side.
- The mirror row to the right of the PNP array, as before: 12 units of W = 50, L = 4 in two 25 um
  fingers, in the order 1 2 3 3 2 1 1 2 3 3 2 1, with a dummy at each end.

The columns of the resistor rows hold, from the left (column 0 is a dummy):

| Columns | Units |
|---|---|
| 1 to 21 and 37 to 54 | the A and B dividers, one column each in turn |
| 22 to 26 and 30 to 33 | R3 |
| 27 and 28 | R1 |
| 29 | the B divider's first column, beside R1, so both start at node B |
| 34 to 36 | single units: R3's first unit, A's last upper and first lower units (upper row), and one unit of each degeneration string (lower row) |
| 55 to 63 | the degeneration strings, interleaved 1 2 3 3 2 1 1 2 3 |

Each half of each divider is spread over both sides of R1 and R3, so its centroid matches the other
half's and R3's and R1's. The column lists come from a search over the divider columns. A string of
odd length (R3, each half of A, each degeneration string) has one single unit. A's two single units
sit side by side in the upper row, so both halves of A stay at the same height, and the three
degeneration strings' single units share the lower row under them.

Neighbours at the same end of a row are joined by first-metal bridges. Every other joint takes
first-metal stubs to second-metal lanes above the upper row or below the lower one, where the layout
script stacks as many lanes as the joints need. The mirror row and the PNP array reach their lanes
on third metal, as do VREF and VDD, which start at single units in the middle strip. Each guard ring
carries first metal along its long sides, contacted to its local interconnect between the stubs and
tied to a second-metal rail. The three rails meet on third metal at both ends of the array.

Centroids of each group, in um (x along the rows, y across them, cell coordinates):

| Group | Units | One row, x | Two rows, x | Two rows, y |
|---|---|---|---|---|
| R3 | 19 | 65.7 | 175.6 | 119.3 |
| R1 | 4 | 137.2 | 174.4 | 116.2 |
| Divider A | 42 | 407.1 | 172.3 | 119.0 |
| A, upper half | 21 | 276.9 | 172.5 | 119.0 |
| A, lower half | 21 | 537.4 | 172.2 | 119.0 |
| Divider B | 40 | 401.1 | 172.6 | 116.2 |
| B, upper half | 20 | | 172.6 | 116.2 |
| B, lower half | 20 | | 172.6 | 116.2 |
| Degeneration 1, 2, 3 | 7 each | 680.5, 724.0, 767.5 | 347.9, 348.7, 349.6 | 107.9 |

In the one-row core every unit sat at the same y. The degeneration strings only have to match each
other, so their common centroid may lie apart from the others. The gradient bench of the main
configuration scales each unit of the extracted core by its drawn position, under 1% per mm along x
and along y with both signs:

| Figure | One row, tt (commit 6afc728) | Two rows, tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| Largest change of VREF at 27 C (mV) | 1.138 | 0.022 | 0.022 | 0.029 | 0.2 |
| Largest change of the -20 to 85 C chord slope (ppm/C) | 3.23 | 0.054 | 0.053 | 0.052 | 1 |

The two-row figures come from `signoff sim signoff/amavref.toml gradient` at each corner at commit
db350cf.

| Port | Layer | Place |
|---|---|---|
| VDD | met2 | right end of the mirror row's VDD bus |
| VSS | met2 | rail under the lower row, at R3's last unit |
| PG | met2 | gate bus over the mirror row |
| TA | met4 | left edge, at the height of the upper row's lower pads |
| TB | met2 | left edge, on its lane above the upper row |
| VREF | met3 | stack on R3's first unit |

Magic extracts capacitance only, so the script estimates the metal and via resistance in series
with R1, R3 and the taps from its own geometry, at typical sheet and via resistance. The R3 figure
runs from the VREF label to the VSS label, the R1 figure from the B divider's top to the nearest
emitter, and the tap figures from each tap to its label. The wiring bench of
signoff/amavref_core.toml prints the estimate and fails when the netlist under sign-off does not
hold the devices that the script drew.

| Path | Estimate (Ohm) | Limit (Ohm) |
|---|---|---|
| R1 | 1.46 | 5 |
| R3 | 2.91 | 5 |
| TA | 2.57 | 5 |
| TB | 0.86 | 5 |

## Input pair

![pair](amavref_pair.png)

The pair is 61 by 60 um. Its eight W = 24, L = 6 devices form a cross-quad in two rows (M1A M2A
M2B M1B over M2C M1C M1D M2D), with a dummy at each end of both rows. The dummies' gates, sources
and drains are tied to their own well rings. One n-well covers both rows and every ring is on BODY,
so the wells are tied inside the cell. The gates leave into a channel between the rows, and third
metal joins the two rows' source, drain and body buses.

The pair has no VSS port, so its substrate is not tapped inside the cell. Its n-well capacitance to
the substrate (about 370 fF) is extracted onto an untied substrate node.
