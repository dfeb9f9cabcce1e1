# The guard-ring check

Each npn array must lie inside a closed ring of p+ substrate tap on VSS, with contacts and metal1
all round. Extraction gives R and C only, so no simulation finds a missing ring, and the check finds
it in the GDS. checks/guard_ring.py is KLayout Python. It finds every npn array in the GDS files you
give it, looks for a ring around each, prints each array and its ring, and fails naming an array
that has none. The devices' own collector and base rings never count.

## What it judges

An npn array is the kit's bipolar region. Shapes of the region at most 10 um apart in x and in y are
one array, so that Q1's deep n-well and Q2's own deep n-well 6.3 um from it are one SKY130 array.

| kit | region of an array | ring material | cuts along the ring | conductors along the ring | label layers |
|---|---|---|---|---|---|
| sky130 | dnwell 64/18 and npn 82/20 | tap 65/44 and psdm 94/20, outside nwell 64/20 and dnwell 64/18 | licon1 66/44, mcon 67/44 | li1 67/20, met1 68/20 | met1 label 68/5, pin 68/16, drawing 68/20 |
| sg13g2 | TRANS 26/0 | Activ 1/0 and pSD 14/0, outside NWell 31/0, nBuLay 32/0 and 0.7 um around TRANS | Cont 6/0 | Metal1 8/0 | Metal1 text 8/25, pin 8/2, label 8/1, drawing 8/0 |

The check reads the layer numbers by name from the kit's KLayout layer properties under `PDK_ROOT`
(sky130A.lyp and sg13g2.lyp). Magic writes a port label on the first of the label layers.

The check builds the ring in steps, each inside the last. The first is the p+ tap, the second the
part of it outside every well and the region, and then come each cut layer and conductor of the
tap's stack in the kit's order. A cut
counts as a square of 0.65 um around its centre, so that cuts at most 0.65 um apart between centres
join and a stretch one grid step longer breaks the ring. This is the gap limit of the ring contact
check ("Layout primitives: user guide", section "The ring contact check"), which the check takes
from it. A step passes when a piece of its material closes around the array, that is, when every
part of the array lies in the piece's holes. After the last step the metal1 that carries such a
piece must hold a text VSS on the label layers, and no other text there.

On SKY130 the kit's npn_05v5 cell holds closed n+ collector and p+ base rings with contacts and
metal1 inside its deep n-well. The deep n-well is region, so these rings never close around it. On
SG13G2 the kit's npn13G2 cells draw a p+ Activ ring of their own from 0.2 um to 0.7 um outside TRANS,
without contacts. The check drops every tap within 0.7 um of TRANS, so that ring does not count
either, even where you add contacts and metal1 to it. krab::npnarray does add them, so that the
units' rings are substrate ties ("Layout primitives: user guide", section "Substrate ties on
SG13G2"), and the outer ring must still close around the array on its own.

## Running it

You build the gallery first, then run the check on its GDS files, with `PDK_ROOT` set:

    make gallery KIT=sky130
    make check-guard KIT=sky130

The target runs the check on build/KIT/gds/*.gds with `$PYTHON_EXE`, or python3 when that is not
set, and prints a `ci-step check-guard KIT` line with its time. `make check-guards` runs it on
both kits' galleries, and `make test` and `make` run that after the galleries are built. The
gallery configurations hold the fault guard_ring_removed, whose patch leaves the ring out of the
npn array generator and which this check must catch. You can run the check yourself on any GDS
files:

    python3 checks/guard_ring.py KIT GDS [GDS ...]

KIT is sky130 or sg13g2. The Python needs the klayout module. An array is named by its GDS top cell,
with an index in brackets when one top cell holds several, counted from the left, then from the
bottom (two_arrays[2]).

## Output

| line | when |
|---|---|
| `guard_ring KIT: N GDS file(s), an npn array is the ... shapes at most 10 um apart` | first, the region's layers |
| `guard_ring KIT: its ring is p+ tap (...) outside ..., with ... cuts at most 0.65 um apart and ... all round, labelled VSS` | second, the ring's layers |
| `guard_ring: FILE: CELL: N npn array(s)` | each top cell that holds an array |
| `guard_ring: pass NAME: the npn array at (x1, y1)-(x2, y2) um lies inside the p+ substrate ring (x1, y1)-(x2, y2) um on VSS` | an array inside a good ring, whose box is the outer edge of its tap |
| `guard_ring: FAIL NAME: no closed p+ substrate ring on VSS around the npn array at (x1, y1)-(x2, y2) um` | an array without one |
| `guard_ring: NAME: REASON` | after each FAIL line, the first step that no piece passes |
| `guard_ring KIT: N npn array(s) in M of K file(s), P inside a ring, Q without` | last |
| `guard_ring: MESSAGE` | the check could not run |

| reason | what you fix |
|---|---|
| `no loop of p+ tap (tap 65/44 and psdm 94/20) runs all round it` | the tap has a gap, is n+, runs around something else, or is missing |
| `no loop of p+ tap outside nwell 64/20 and dnwell 64/18 and the npn devices runs all round it` | the tap closes only through a well, or on SG13G2 only through the devices' own rings |
| `no loop of licon1 66/44 cuts at most 0.65 um apart runs all round it` | a stretch of the ring has no cut for more than 0.65 um (likewise for mcon and Cont) |
| `no loop of met1 68/20 runs all round it` | the ring's metal1 has a gap (likewise for li1 and Metal1) |
| `the ring's metal carries no label VSS` | the ring's metal1 has no label |
| `the ring's metal is labelled VDD, not VSS` | the ring is on another net |
| `the ring's metal carries VSS and also VDD` | the ring's metal1 also carries another net's label |

| exit status | when |
|---|---|
| 0 | every array lies inside a ring |
| 1 | an array has no ring |
| 2 | the check could not run, for an unknown kit (the message names sky130 and sg13g2), `PDK_ROOT` not set, the layer properties missing or without one of the layers, no GDS given, a GDS missing or unreadable (an empty or a truncated file too), no npn array in any of the files given, or an error in the check itself |

A file without an array among others is no error, as the galleries hold many cells and few arrays.
On the galleries of commit 35e29b9, which hold no npn array yet, `make check-guard KIT=sky130` prints
`guard_ring: no npn array (dnwell 64/18 and npn 82/20) in any of the 33 GDS file(s) given` and exits 2.

## Where it differs from the rule

| stricter than the rule | looser than the rule |
|---|---|
| Two arrays at most 10 um apart are one array, so each ring of its own fails and one ring must go around both. | A ring counts however narrow the overlap of its layers is, down to one database unit. Widths, enclosures and cut sizes are the DRC's. |
| Every text on the ring's metal1 must be VSS, so a second net's label fails even beside VSS. | A cut counts by its place. Two cuts at a corner join when they are at most 0.65 um apart in x and in y, which is up to 0.92 um along the diagonal. |
| The label must be on the ring's own metal1, and a VSS label elsewhere on the net does not count. | The label is a text only. The check does not follow the net beyond the ring's metal1, nor ask that VSS is a port. |
| On SKY130 li must run all round, and every deep n-well is judged as an array, with an npn or without. | The latch-up distance from the ring to the devices is not judged. |
| On SG13G2 nBuLay counts as a well, and tap within 0.7 um of TRANS does not count. | Only the shapes count, not the cells they are in, so a ring drawn inside an array's cell counts as well. |

## Tests

`KRAB_TESTS=test_guard_ring.tcl make tests` runs the check's tests on both kits (see the document
"The project's own tests", section "Test files"). tests/cases/guard_ring/draw_cases.py draws the
cases at test time around two of the kit's own npn cells, copied from the kit's GDS, and writes
each to its own GDS in a scratch folder.
