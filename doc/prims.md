# Layout primitives: user guide

The primitive library draws analog cells in Magic from a few options. krab::mirror draws a
current mirror, krab::pair a matched pair, krab::guardring a tap ring, krab::resarray an array
of unit resistors and krab::npnarray a 1:N bipolar array. A mirror or a pair is built from equal
unit devices of the kit, placed in rows by a pattern, with dummy units at the row ends, wired to
one metal3 column per net and closed by a guard ring on the bulk net. Each
generator also writes the cell's xschem symbol and schematic, and prims/netlist.sh turns the
schematic into the netlist that LVS reads. Everything a kit knows is in its adapter, so the
generators name no device, layer or rule of a kit.

## Calling a generator

You run the generators inside Magic with the kit's tech loaded, with `PDK_ROOT` set:

| kit | Magic |
|---|---|
| sky130 | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc your_script.tcl` |
| sg13g2 | `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc your_script.tcl` |

One Magic holds one tech, so a script draws on one kit.

In your script, source the generator files (each one sources the library files it uses, listed in
section "Inside the library") and call a generator with the kit first, then the cell name, then
options:

    foreach g {guardring mirror pair} { source prims/$g.tcl }
    set krab::build build/scratch
    set r [krab::mirror sky130 my_mirror -device nmos -w 2 -l 1 -ratio 1:2]

Setting `krab::build` is optional (the default is build/ in the repository). Set it after the
last `source`, because sourcing prims/kit.tcl again resets it. Below, BUILD stands for it.

The kit is `sky130` or `sg13g2`. Another name fails with a message that names both, and a kit
fails when Magic has another tech loaded. The same call draws on either kit, with a device role,
sizes and a ring width that the kit has (Kit adapter).
The cell name is letters, digits and underscores, not starting with a digit.

The generator checks every option before it draws. A bad value fails with a message that
names the option (for example `option -w: 0.3 is under the minimum 0.42`) and writes nothing.
Then it removes the cell's files of an earlier run and draws, so a failure while drawing leaves
none of them. It writes

| file | what |
|---|---|
| BUILD/<kit>/mag/CELL.mag | the layout |
| BUILD/<kit>/mag/DEVICE_HASH.mag | the kit's unit device cell, shared by every cell with the same unit (for the SG13G2 npn array, the kit's npn13G2.mag and its child instead) |
| BUILD/<kit>/xschem/CELL.sym | the symbol, pins in port order |
| BUILD/<kit>/xschem/CELL.sch | the schematic with the kit's devices |

The same arguments give the same bytes. The generator writes no GDS (the gallery does).

The generator returns a dict in um, with numbers in their shortest form on the 1 nm grid:

    bbox  {x1 y1 x2 y2}
    ports {NAME {layer L rect {x1 y1 x2 y2}} ...}

`bbox` is the ring's outer edge and, for a mirror or a pair, the port stubs above it. The
n-well of p devices and of an n ring reaches `nwell_over` beyond `bbox` on the sides where it
has no stub. Each port is labelled in the cell on the layer and rectangle given.

| option kind | checks |
|---|---|
| size in um | a number, above 0, within the range, on the kit grid (0.005 um on both kits) |
| device size in um (-w, -l) | as a size, and also on the kit's device grid (0.01 um on both kits) |
| count | an integer within the range |
| choice | one of the values listed |

An unknown option fails with the list of options, and an option without a value fails too.

The device grid is coarser than the kit grid because SKY130's device generator works in lambda,
0.01 um. Given a width or length between two of its steps, it draws the next step up. In the
random draw of seed 20261225, a pfet_hvt unit asked at 0.445 x 7.525 um came out 0.45 x 7.53 um and
no longer matched its schematic. On SG13G2 the kit's parametric cells draw a finger under 0.3 um
that is off the 10 nm grid without contacts. The generators refuse such a size, for example
`option -w: 0.445 is not on the 0.01 um grid on which the kit's device generator draws w and l`.

### Row length

A mirror or a pair fails when one of its rows is longer than 1000 um. A row's length is its
units, dummies included, times the unit pitch, which is the unit's width plus `unit_space`, or
more where tap columns stand between the units (see Taps inside the ring). The generator measures
the unit and lays the rows out before it draws, so a row that is too long fails before anything is
drawn, with a message that begins `row length:`. A guard ring's box is bounded alike, at 1000 um a
side. The cell is wider than its row by the ring, the margins and the metal3 columns. A unit of
one finger at -w 0.42 -l 19.15 has a pitch of 20 um, so a row holds 50 of them, and one -l step
more is refused, as the test cases prims_row_length_mirror_inside and prims_row_length_mirror_past
hold (`make tests` at commit 8d50d17).

The message gives the row's unit count, pitch and length and the bound, and names what you can
change.

| to shorten the row | options |
|---|---|
| fewer units | a smaller -units, -ratio or -dummies |
| a narrower unit | fewer -nf or a shorter -l |
| two rows, offered for a cell of one row | -pattern centroid -rows 2, or explicit rows split by / |

The analog cells of a chip stay well inside the bound. It also keeps every cell far from a crash
of Magic 8.3, whose extraction runs out of stack beside a row of long gates some 5 mm long, as the
document "The project's own tests", section "Magic's crash on long rows", shows.

## Mirror

`krab::mirror KIT CELL ?options?` draws branches A, B, C, ... of one device type on one gate
line. Branch i has k_i × units unit devices for a ratio k0:k1:k2...

| option | meaning | range | default |
|---|---|---|---|
| -device | MOS role of the kit | a role of the adapter | nmos |
| -w | finger width, um | the role's wmin to 50 | 2 |
| -l | finger length, um | the role's lmin to 20 | 1 |
| -nf | fingers per unit device | 1 to 16 | 2 |
| -ratio | branch ratio, numbers joined by colons | 2 to 8 branches, each 1 to 50 | 1:1 |
| -units | unit devices per ratio step | 1 to 16 | 1 |
| -pattern | interdigitated, centroid, or explicit rows such as ABBA/BAAB | see Patterns | interdigitated |
| -rows | rows of a centroid pattern | 1 or 2, see Patterns | 1 |
| -dummies | dummy units at each row end | 0 to 2 | 1 |
| -bus | route tracks of each source and drain bus, see Wide buses | 1 to 4 | 1 |
| -diode | 1 ties the gate line to D0 | 0 or 1 | 1 |
| -ring | guard ring tap width, um | the adapter's ring_min to 5 | the adapter's ring_width |

| port | what it is | layer |
|---|---|---|
| G | the gate line, only with -diode 0 (then the first port) | metal3 |
| D0 | drain of branch A, the reference, and with -diode 1 also the gate line | metal3 |
| D1 ... Dn | drains of branches B, C, ... | metal3 |
| S | the common source | metal3 |
| B | the ring, bulk of every unit and dummy | metal1 |

    krab::mirror sky130 pfet_lvt_mirror_1_1_3 -device pmos_lvt -w 2 -l 1 -nf 2 -ratio 1:1:3 -units 2 -pattern centroid -rows 2

## Pair

`krab::pair KIT CELL ?options?` draws device 1 (branch A) and device 2 (branch B) of one type.
Device 1 has `units` unit devices, device 2 has `ratio` times as many. With `-share source` it
is a differential pair. With `-share gate` it is a ratio pair on one gate line with separate
sources.

| option | meaning | range | default |
|---|---|---|---|
| -device | MOS role of the kit | a role of the adapter | nmos |
| -w | finger width, um | the role's wmin to 50 | 2 |
| -l | finger length, um | the role's lmin to 20 | 1 |
| -nf | fingers per unit device | 1 to 16 | 2 |
| -units | unit devices of device 1 | 1 to 16 | 2 |
| -ratio | K, device 2 has K times the units of device 1 | 1 to 50 | 1 |
| -pattern | centroid, interdigitated, or explicit rows such as ABBA/BAAB | see Patterns | centroid |
| -rows | rows of a centroid pattern | 1 or 2, see Patterns | 1 |
| -dummies | dummy units at each row end | 0 to 2 | 1 |
| -bus | route tracks of each source and drain bus, see Wide buses | 1 to 4 | 1 |
| -share | what the two devices share | source or gate | source |
| -ring | guard ring tap width, um | the adapter's ring_min to 5 | the adapter's ring_width |

| port | -share source | -share gate | layer |
|---|---|---|---|
| 1st | D1, drain of device 1 | G, the gate line | metal3 |
| 2nd | D2, drain of device 2 | D1 | metal3 |
| 3rd | G1, gate of device 1 | D2 | metal3 |
| 4th | G2, gate of device 2 | S1, source of device 1 | metal3 |
| 5th | S, the common source | S2, source of device 2 | metal3 |
| 6th | B, the ring | B, the ring | metal1 |

    krab::pair sky130 nfet_pair_1_8 -device nmos -w 2 -l 1 -nf 2 -units 1 -ratio 8 -share gate -bus 2

## Guard ring

`krab::guardring KIT CELL ?options?` draws a closed ring of tap around a box that it keeps free.
The mirror and the pair draw the same ring around their devices. With `-device` the ring encloses
one unit device at the centre of the box and ties its body, which is how the gallery lets LVS judge
a ring.

| option | meaning | range | default |
|---|---|---|---|
| -type | p for substrate tap (p+), n for well tap (n+ in an n-well) | p or n | p |
| -box | the inner box x1 y1 x2 y2, um | four numbers on the kit grid, x2 > x1 and y2 > y1, each side at most 1000 um as an array's row (see Row length), and with a device at least the size it needs | {0 0 10 10} |
| -width | tap width, um | the adapter's ring_min to 5 | the adapter's ring_width |
| -net | the ring's port name, and the device's body | a letter or _, then letters, digits or _, and with a device not D, G or S | B |
| -device | the enclosed device, a MOS role of the kit | none or a role of the adapter, an n role in a p ring and a p role in an n ring | none |
| -w | finger width, um, only with a device | the role's wmin to 50 | 2 |
| -l | finger length, um, only with a device | the role's lmin to 20 | 1 |
| -nf | fingers, only with a device | 1 to 16 | 2 |

| port | what it is | layer |
|---|---|---|
| D | drain of the device, labelled on its first drain stripe (only with a device) | metal1 |
| G | gate of the device, labelled on its first gate pad (only with a device) | metal1 |
| S | source of the device, labelled on its first stripe (only with a device) | metal1 |
| NET (-net) | the ring, and the device's body | metal1 |

The ring's outer edge, and so `bbox`, is the box grown by the width on every side. The ring's
label is a 1 um by 0.2 um rectangle on the top side, next to the top left corner. The schematic of
a ring alone holds no device. With a device it holds that device, its body on NET.

The device's gate pads are joined on metal1, and its sources and drains on metal2 when it has
several of each. The ring keeps `tap_space` from everything the device and its wiring draw. A box
smaller than that fails on `-box` with the size it needs. For the smallest nfet it is 1.27 um by
1.53 um on SKY130 (`-w 0.42 -l 0.15 -nf 1`, test case guardring_box_min, `make tests`) and 1.53 um
by 1.45 um on SG13G2 (`-w 0.15 -l 0.13 -nf 1`, test case guardring_box_min_sg13g2, `make tests`
at commit 2abf466). The generator measures
the device before it draws, without writing the build. A stripe that is the only one of its net, as
in a unit of one finger, is lengthened downwards to the kit's metal1 area rule (`m1_area`), which
the short stripes of a narrow SG13G2 unit do not meet alone.

The ring is the device's only tap, so the device must lie within the kit's latch-up distance
(`latchup_reach`, 15 um on SKY130 and 20.15 um on SG13G2) of the ring's contacts. The generator
centres the device and fails on `-box` when any of its outline lies beyond that distance, which
happens in a box much larger than the device, or with a device more than about twice the distance
wide. For the nfet and pfet of `-w 2 -l 1 -nf 3`, a square box of 29.5 um on SKY130 and of 39.8 um
on SG13G2 is the largest that builds, and one grid step more fails (on SKY130 test case
guardring_reach_edge, `make tests` at commit 8d50d17; on SG13G2 test case
guardring_reach_edge_sg13g2, `make tests` at commit 2abf466). Both kits' galleries sign off these rings (guard_ring_reach_edge,
guard_ring_n_reach_edge).

    krab::guardring sky130 guard_ring -type p -box {0 0 10 6} -net VSS -device nmos -w 2 -l 1 -nf 3

## Resistor array

`krab::resarray KIT CELL ?options?` draws unit resistors of one width and one length side by side
in one row, inside a closed p+ substrate ring. Branch A, B, C, ... has k0, k1, k2, ... units for
`-ratio k0:k1:k2`, and each branch is its units in series or in parallel. The pattern interleaves
the branches' units, and dummy units stand at both ends of the row.

| option | meaning | range | default |
|---|---|---|---|
| -w | unit width, um | SKY130 one of 0.35, 0.69, 1.41, 2.85 and 5.73, SG13G2 0.5 to 20 | the kit's smallest |
| -l | unit length, um, between the contacts | SKY130 0.51 to 100, SG13G2 0.96 to 100 | 10 |
| -ratio | units per branch, numbers joined by colons | 1 to 8 branches, each 1 to 100 | 1:1 |
| -pattern | interdigitated, centroid, or one row of letters such as ABABBA | see below | interdigitated |
| -connect | series or parallel, one word for every branch or a list of one word per branch | series, parallel | series |
| -dummies | dummy units at each end of the row | 0 to 4 | 1 |
| -ring | ring tap width, um | the adapter's ring_min to 5 | the adapter's ring_width |

| port | what it is | layer |
|---|---|---|
| P0, N0 | the two ends of branch A | metal3 |
| P1, N1, ... | the two ends of branches B, C, ... | metal3 |
| B | the ring, the body of every unit, and both ends of every dummy | metal1 |

The ports come in that order, P and N of each branch, then B.

    krab::resarray sky130 r1_r2_array -w 1.41 -l 10 -ratio 4:18 -pattern centroid -dummies 1
    krab::resarray sg13g2 bias_array -w 1 -l 10 -ratio 3:3 -connect {series parallel}

### Units and widths

Each unit is one device of the kit, with no ring of its own.

| kit | device | drawn by | xschem symbol | res_space, um |
|---|---|---|---|---|
| sky130 | sky130_fd_pr__res_xhigh_po_0p35 ... _5p73, one device per width | Magic's sky130 device generator | sky130_fd_pr/res_xhigh_po_0p35.sym ... _5p73.sym | 0.48 |
| sg13g2 | rhigh | the kit's KLayout PCell, read into Magic read-only | sg13g2_pr/rhigh.sym | 0.30 |

Units stand res_space apart, between their outlines. On SKY130 that is the spacing of the device
generator's own arrays of these resistors. On SG13G2 it makes the pSD, nSD, EXTBlock and
SalBlock of neighbouring units, which reach 0.18 um to 0.2 um beyond the poly, merge into one.

On SKY130 each width is its own device, so -w takes only the five widths. The least -l is
0.51 um and not the device generator's 0.5 um. The generator draws the resistor body 0.16 um
shorter than l, and Magic's rule P+ poly.1a refuses a body under 0.35 um in either direction, so
at -l 0.5 each body of 0.35 um by 0.34 um fails it.

On SG13G2 the unit is the kit's own rhigh PCell. sg13g2_pcell.py in prims/kit/ writes it with the
klayout Python module to BUILD/sg13g2/mag/rhigh_wW_lL.gds, without time stamps, and the generator
reads that GDS into Magic after `gds readonly true`. Magic then writes the PCell's GDS unchanged
into the cell's GDS. Magic's own rhigh generator writes no nSD (7/0) and no EXTBlock (111/0), and
without nSD the kit's deck and Magic's own GDS reader take the body for rppd. The least -l is the
PCell's least, 0.96 um, and the least -w is the kit's 0.5 um (Rhi.a). The unit's .mag names its
GDS by its full path, so a build folder that you move must be built again.

The generator needs `python3` with the klayout module on SG13G2, or the Python that
`PYTHON_EXE` names. The kit's PCell library writes preprocessed modules under fixed names into the
temporary folder when it loads, and removes them, so two writes at once broke each other. A
signoff run hit that when it built two fault copies of the SG13G2 gallery side by side. sg13g2_pcell.py
therefore gives the library a temporary folder of its own.

### How the array is drawn and wired

From left to right the cell holds the ring, a margin, the row of units, a margin, one metal3
column per port in port order, a margin and the ring. From the bottom it holds the ring, the
straps below the row, the units, the straps above the row, and the ring. The width and height are
on the route grid, and the columns end one route pitch above the ring, where each is labelled with
its port's name, as in the mirror.

Each unit has two metal1 heads, at the bottom and at the top of its body. A head rises on metal1
along the unit's centre line to its strap, a metal2 track below or above the row, with a via1 on
that track only. The risers cross the other straps on metal1, so straps of different branches may
cross one another.

| connection | the branch's units, left to right |
|---|---|
| series | P at the bottom head of the first unit, then the units joined at their top heads, then at their bottom heads, and so on, and N at the free head of the last unit, at the top for an odd count and at the bottom for an even one |
| parallel | every bottom head on P and every top head on N |

Every port has its own strap out to its column, with a via2 there. A join of two units has a strap
from one head to the other. Joins share a track where their straps keep the metal2 spacing
between them, taken from the left in a fixed order, so the same call gives the same tracks.

A dummy has both heads joined by metal1 to the ring on its side, across the other dummies there.
In the schematic a unit is RA_0, RA_1, ... for branch A, in the order of the row, and a dummy is
RDUM_n, n its place in the row, with both ends and the body on B. A unit's P pin faces its
branch's P end.

| kit | schematic attributes of a unit |
|---|---|
| sky130 | L, model res_xhigh_po_0pXX of the width, mult=1, and the body pin B on B |
| sg13g2 | w and l in metres, b=0, m=1, body=B, and value, the symbol's own formula for no bends |

The xschem of this machine writes the rhigh symbol's value formula unevaluated into the LVS
netlist, which the kit's KLayout LVS can't read, so the generator writes the value as a number.

### Patterns of the resistor array

The pattern words are those of the mirror (section Patterns), in one row. `interdigitated` spreads
each branch over the row, `centroid` makes a palindrome, or the searched row for three or more
odd branches. A row of letters is drawn as written: A is branch 0, B branch 1, and so on. A
pattern fails on `-pattern` when its letter counts differ from -ratio, when it has a letter of no
branch, or rows split by /. A centroid refusal names `-ratio` with every branch doubled as its
remedy, for example `-ratio 2:2` for `-ratio 1:1`, and `-pattern interdigitated`.

### Row length of the resistor array

A row fails when it is longer than 1000 um, the bound of the mirror's rows (section Row length).
Its length is its units and dummies times the pitch, -w plus res_space. The message begins
`row length:` and names -ratio, -dummies and -w. At the widest unit a row holds 161 units on
SKY130 (5.73 um, pitch 6.21 um) and 49 units on SG13G2 (20 um, pitch 20.3 um), and one unit more
is refused (test case resarray_row_length, `make tests` at commit 481bd1c).

### Gallery cells

| cell | call | why |
|---|---|---|
| res_array_r1_r2_rs | `-w W -l 10 -ratio 4:18:6 -pattern centroid -dummies 1` | R1 and R2 of 4:18 units with RS of 6, common-centroid |
| res_array_series_parallel | `-w W -l 10 -ratio 3:3 -connect {series parallel} -pattern interdigitated -dummies 2` | a series and a parallel branch |
| res_array_min | `-w 0.35 -l 0.51` on SKY130 and `-w 0.5 -l 0.96` on SG13G2, `-ratio 2:2 -pattern ABBA -dummies 1` | the smallest unit |
| res_array_widest | `-w 5.73 -l 100` on SKY130 and `-w 20 -l 100` on SG13G2, `-ratio 2:1 -pattern interdigitated -dummies 1` | the widest and longest unit |

W is 1.41 um on SKY130 and 1 um on SG13G2. Both units are about 14 kohm by the kits' sheet
resistances of 2000 and 1360 ohm per square. RS has 6 units, an even count, so that all three
branches centre in one palindrome row with R1 and R2 interleaved. The sizing of the reference sets
the real counts.

In one Magic session, Magic 8.3.629 writes a cell's layers made by `bloat-all` only the first time
it writes that cell's GDS. A unit shared by two gallery cells lost SKY130's URPM (79/20) over its
xhigh_po body in the second cell's GDS, and signoff's LVS then read the units as res_generic_po.
The gallery script therefore reads every unit cell again from its .mag before it writes each
cell's GDS. Both galleries were built at commit 481bd1c with and without that step and compared
cell by cell and layer by layer with the klayout module. The only difference is URPM in the unit
of res_array_series_parallel, which it shares with res_array_r1_r2_rs and which lacks URPM
without the step. The comparison's script is not kept.

### Resistance of the branches

The test case resarray_branch_resistance extracts three arrays and an array of one unit with
Magic, flat, and runs ngspice on each with the kit's models, one thread and 10 mV across each
branch. A series branch of n units must have n times the unit's resistance, and a parallel branch
1/n of it, within 1 %. A unit shorted in a copy of the netlist moves its branch by 33 %, which
resarray_branch_resistance_catches_a_unit holds. Units of -w 0.35 -l 5 on SKY130 and -w 0.5 -l 5
on SG13G2, at 27 C:

| cell, branch | units | SKY130, ohm | SG13G2, ohm | largest error |
|---|---|---|---|---|
| one_unit | 1 | 36666.5 | 16510.5 | |
| mixed A | 3 in series | 109999.8 | 49531.4 | 0.0002 % |
| mixed B | 2 in parallel | 18333.3 | 8255.2 | 0.0000 % |
| r1_r2_rs B | 18 in series | 659999.2 | 297188.6 | 0.0003 % |
| parallel_4 A | 4 in parallel | 9166.6 | 4127.6 | 0.0000 % |

Made by `KRAB_TESTS=test_resarray.tcl make tests` at commit 481bd1c. Magic's extraction gives the
metal no resistance, so the branches hold their ratios to the model's rounding.

## NPN array

`krab::npnarray KIT CELL ?options?` draws the bipolar pair of a bandgap core as one array of
rows × cols equal NPN units of the kit. Q2 is the centre unit alone. Q1 is the other
N = rows × cols − 1 units in parallel, so a 3 × 3 array gives N = 8 and an 11 × 11 array N = 120.
Of Q1 only the first `-active` units are wired. The others are dummies whose collector, base and
emitter are all on C1. A closed p+ substrate ring on VSS surrounds the array. On SKY130 it is the
only substrate tap of the units. On SG13G2 the units' own p+ rings are contacted and joined to it
on metal1 as well (see "Substrate ties on SG13G2" below).

| option | meaning | range | default |
|---|---|---|---|
| -npn | the kit's NPN unit | SKY130 sky130_fd_pr__npn_05v5_W1p00L1p00 (1 × 1 um emitter) or sky130_fd_pr__npn_05v5_W1p00L2p00 (1 × 2 um), SG13G2 npn13G2 | the first of the kit |
| -rows | rows of units | odd, 3 to 13 | 3 |
| -cols | columns of units | odd, 3 to 13 | 3 |
| -active | Q1 units that are wired | 1 to N | N |
| -ring | ring tap width, um | the adapter's ring_min to 5 | the adapter's ring_width |

| port | what it is | layer |
|---|---|---|
| C1 | Q1's collector, and every terminal of the dummies but their substrate | metal3 |
| B1 | Q1's base | metal3 |
| E1 | Q1's emitter | metal3 |
| C2 | Q2's collector | metal3 |
| B2 | Q2's base | metal3 |
| E2 | Q2's emitter | metal3 |
| VSS | the ring, the substrate terminal of every unit | metal1 |

Q1's base is a port of its own, so that you can put a resistor between Q1's collector and its
bases, as the SKY130 reference does with R3.

    krab::npnarray sky130 q1_q2_array -npn sky130_fd_pr__npn_05v5_W1p00L1p00 -rows 11 -cols 11 -active 100

An even size, a size under 3 or over 13, and an active count of 0 or over N fail on their
option, and nothing is written. Another kit's unit fails on `-npn` with the kit's units.

### Which units are active

The generator orders Q1's units by their distance from Q2's centre, nearest first, in pairs that
lie point-symmetric about that centre. The first unit of each pair lies above Q2, or level with
it on the right. The first `-active` units of that order are wired. So every even count puts
Q1's active centroid on Q2's centre, and an odd count leaves it off by the last unit's distance
from Q2 divided by the count. With `-active 1` the one active unit is the nearest: the one above
Q2 on SKY130, whose units are square, and the one right of Q2 on SG13G2, whose columns are closer
than its rows. The dummies keep the surroundings of the active units alike, and a smaller
`-active` lets you change N without redrawing the array.

A dummy is not free. Its collector, base and emitter sit on C1, so its collector-substrate
junction loads C1 as an active unit's does. On SKY130 that can't be helped, as all of Q1 shares one
deep n-well, whose junction to the substrate the model puts at about 31 fF a unit (the document
"Architecture: KRAB analog primitives and the sub-1V reference", section 5). In the reference C1 is
V1, which M5's current charges at start-up, so an array much larger than N costs start-up time.

### How the array is drawn

Each unit is the kit's own cell. Each row has three metal2 tracks, one for the collectors, one
for the bases and one for the emitters, and every active unit and Q2 joins them with a via1 (on
SG13G2 the emitter with a via2 and a metal3 stub). A dummy joins only the collector track, and
metal1 ties its base and emitter to its collector. Metal3 columns in the column left of Q2
carry C1, B1 and E1 from every row up through the ring to their port stubs, and metal3 columns in
the centre column carry Q2's C2, B2 and E2 up from Q2. The centre row's tracks stop on either
side of Q2, and short metal3 columns right of Q2 join the right part to the row above. The port
stubs are the last route pitch above the ring, centred on the route grid, as a mirror's are.

| kit | unit | pitch, um | wells |
|---|---|---|---|
| sky130 | the kit's fixed-layout npn, which Magic's device generator places as the kit cell sky130_fd_pr__rf_npn_05v5_W1p00L1p00 (8.62 × 8.62 um) or _W1p00L2p00 (8.62 × 9.62 um) | the unit's size, with 5.5 um more either side of the centre column and row | Q1's units share one deep n-well, Q2 has its own |
| sg13g2 | the kit's cell npn13G2 of sg13g2_pr.gds (6.70 × 7.11 um), read with `gds readonly true` | 5.80 × 6.21 um | none, each npn13G2 has its own collector |

On SKY130 all of Q1 is one collector net, so its units abut and the generator fills the deep
n-well between them, and n-well in the gaps around the centre column and row, so that n-well
encloses every edge of Q1's deep n-well (nwell.5a). Q2's deep n-well lies 6.3 um from Q1's
(dnwell.3), which the 5.5 um gaps around Q2 give with the 0.4 um by which the kit cell's deep
n-well lies inside its edge. One deep n-well per unit would need those 6.3 um between all units.

On SG13G2 the generator places the kit's cell, as `signoff help drawn` advises, because the npn
that Magic's own generator draws fails the kit's DRC deck. The cell brings a p+ ring without
contacts, 0.2 um inside its edge. The units overlap by 0.9 um, so that the rings of neighbours
fall on one another and each unit stands in a hole of p+, where the kit's LVS deck finds an npn.
Reading the kit's library loads its 57 cells into your Magic session once. Magic may report
`parent and child disagree on CIF` for pSD where the units overlap when it writes the GDS. The
GDS passes both kits' DRC in the gallery.

The ring keeps `margin` from the units. No n-well or deep n-well reaches it, so it is p+
substrate tap outside every well, with contacts and metal1 along its whole length, and VSS is
labelled on its metal1 near the top left corner.

### Substrate ties on SG13G2

Each npn13G2 cell has a p+ ring of its own, 0.5 um wide and 0.2 um inside its edge, but the kit
draws it without contacts or metal. At the pitch of 5.80 × 6.21 um the rings of neighbours fall on
one another, so the array holds a grid of shared p+ lanes, one between each pair of columns and
rows and one along each outer edge. An uncontacted p+ ring is no substrate tie. Without more, the
only tie of an 11 × 11 array is the outer ring, and the collectors of its inner 5 × 5 units lie
more than 20 um from it, past the latch-up distance LU.b. The kit's DRC deck does not flag them,
because it counts any p+ Activ outside NWell as a tie, with contacts or without.

So the generator contacts every lane. A contact stripe 0.16 um wide runs along the lane's centre
line and stops 0.07 um inside the lane's ends, and metal1 0.26 um wide covers it and runs on to
the centre line of the outer ring, where it joins the ring's metal1. Every unit's own ring is then
a substrate tie on VSS on all four sides. The lanes lie at least 1.49 um from the units' own metal1
bars and 0.6 um from the metal1 that joins a pin to its via1, and metal1 does not meet the metal2
tracks or the metal3 columns. Contacts on every other lane would keep every collector within
3.75 um of a tie. The generator contacts every lane, so that each unit has the same ties around
it as its neighbours, which is what the dummies are there for.

The worst distance from a collector's N+ Activ to a contact cut on p+ Activ outside NWell under
metal1, measured on the gallery's GDS:

| array | lanes contacted | worst distance, um | collectors over 20 um | commit |
|---|---|---|---|---|
| 11 × 11 | none | 33.27 | 25 of 121 | 072874a |
| 3 × 3 | none | 9.89 | 0 of 9 | 072874a |
| 11 × 11 | every other, in a copy changed for the trial | 3.75 | 0 of 121 | 44e3fc1 |
| 11 × 11 | every lane | 2.27 | 0 of 121 | 44e3fc1 |
| 3 × 3 | every lane | 2.27 | 0 of 9 | 44e3fc1 |

Made by `make gallery KIT=sg13g2`, then
`python3 tests/cases/npnarray/tie_distance.py build/sg13g2/gds/npn_array_11x11.gds 20` (and the
same for npn_array_3x3.gds). The measure samples each N+ part on the 5 nm grid, so a worst
distance may be short by up to 0.004 um. On the same commit 44e3fc1 `signoff run
signoff/prims_sg13g2.toml` passes, `make lvs-kit KIT=sg13g2` matches 32 of 32 cells, and
`make check-guard KIT=sg13g2` passes all three arrays.

Magic reports `parent and child disagree on CIF` for pSD when it writes the GDS of an array,
also along the contacted lanes: 80 times for a 3 × 3 and 1088 times for an 11 × 11 array, against
24 and 440 without the contacts (`make gallery KIT=sg13g2` at commits 44e3fc1 and 072874a). The GDS
passes the kit's DRC deck.

The guard-ring check ("The guard-ring check", section "What it judges") still does not count
these lanes, as they lie within 0.7 um of TRANS. The outer ring alone must close around the array.


### Gallery cells of the npn array

| cell | call | why |
|---|---|---|
| npn_array_3x3 | `-rows 3 -cols 3` | N = 8, all of Q1 active |
| npn_array_11x11 | `-rows 11 -cols 11 -active 100` | an even active count, with 20 dummies around it |
| npn_array_3x3_active1 | `-rows 3 -cols 3 -active 1` | one active Q1 unit, which a fault of the reference sets |
| npn_array_13x13 | `-rows 13 -cols 13` | the largest array, N = 168 |
| npn_array_5x3_emitter_l2 (SKY130), npn_array_5x3 (SG13G2) | `-rows 5 -cols 3 -active 10`, on SKY130 with `-npn sky130_fd_pr__npn_05v5_W1p00L2p00` | rows and columns of unequal count, and on SKY130 the unit of the 1 × 2 um emitter |

Each cell uses the kit's first unit unless the table names another. All of them pass both kits'
sign-off and, on SG13G2, the kit's KLayout LVS (`make test`).

## Ring widths

A ring, of a guard ring, a mirror or a pair, is four tap stripes. Each stripe carries one stripe of
contact on its centre line, which Magic fills with the kit's contact cuts when it writes the GDS.
Any width on the 5 nm grid from ring_min to 5 um draws cuts along every side.

A width of an odd number of grid steps, such as 0.415 um, puts the centre line half a grid step off
the grid. The adapter then draws the contact stripe one grid step wider, so that it stays centred
and both its edges are on the grid. The tap beside it still meets the kit's enclosure rule.

| kit | contact stripe, even number of steps | odd number of steps | tap each side at the narrowest odd width |
|---|---|---|---|
| sky130 | 0.17 um | 0.175 um | 0.12 um at 0.415 um (licon.5a) |
| sg13g2 | 0.16 um | 0.165 um | 0.07 um at 0.305 um (Cnt.c) |

A ring of an even number of steps is drawn as before, byte for byte: every cell of both galleries
with such rings has the same .mag and GDS from `make gallery` at commits 47217ec and 61ccfcf (the
GDS compared without the time of writing that Magic puts in its header). The wider contact of
SKY130 reaches 2.5 nm further in Magic's latch-up check, which is on the safe side.

Up to commit 6a57062 the contact stripe kept the cut's width on every ring. krab::paint rounded
its two half-step edges, each up or down, and where both went inwards the stripe was 5 nm
narrower than a cut and Magic drew no cut on that side. SG13G2's DRC reports such a side as LU.d1
and its LVS as an untied substrate. On SKY130 no rule of the deck catches it. In the SKY130 gallery
of commit 47217ec, checks/ring_contacts.py finds no cut on the right side of
draw_nfet_mirror_narrow_centroid (-ring 4.915) and none on the left and bottom sides of
draw_pfet_hvt_mirror_device_grid (-ring 3.465).

The test case ring_contacts_sweep_every_side draws a guard ring around the kit's smallest nfet and
the smallest mirror at every width from ring_min to 3 um, and checks every side of each.

| kit | cells | bad sides with the adapters of commit 47217ec | bad sides with the mend |
|---|---|---|---|
| sky130 | 1038 | in 121 cells | none |
| sg13g2 | 1082 | in 82 cells | none |

Made by `KRAB_TESTS=test_ring_contacts.tcl make tests` at commit 61ccfcf, once with the adapters
of commit 47217ec put back. Widths above 3 um are not in the test, to keep CI short. A one-off sweep
of every width from 3.005 um to 5 um, a guard ring around an empty 3 um box and the smallest mirror
at each, found every side good on both kits at commit b41ab3c, which draws rings as commit 61ccfcf
does. Its script is not kept.

### The ring contact check

checks/ring_contacts.py counts the contact cuts on each side of a ring in a GDS. You run it with
a Python that has the klayout module and with `PDK_ROOT` set:

    python3 checks/ring_contacts.py KIT GDS [CELL ...]

KIT is sky130 or sg13g2. Without CELL it checks every top cell of the GDS. It takes the layer
numbers from the kit's KLayout layer properties.

| kit | tap | cuts | layer properties |
|---|---|---|---|
| sky130 | tap.drawing, 65/44 | licon1.drawing, 66/44 | `$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp` |
| sg13g2 | Activ.drawing, 1/0 | Cont.drawing, 6/0 | `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp` |

The ring is the largest piece of tap in the cell and its subcells that closes around a hole. Tap
stripes and columns that meet it are part of it. A side is the strip from the ring's outer edge to
its inner edge over the ring's whole length, so a corner belongs to both sides that meet there. A
cut belongs to a side when its centre lies in the strip. A side is good when its cuts run along
its length:

| measure, between cut centres along the side | limit |
|---|---|
| from the side's start, at the ring's outer corner, to the first cut | at most 0.6 um |
| from the last cut to the side's end | at most 0.6 um |
| between two neighbouring cuts | at most 0.65 um |

Magic draws the cuts of a stripe 0.34 um apart on both kits. Where two stripes meet it leaves more.

| kit | largest distance from a side's end to its nearest cut | largest gap between cuts |
|---|---|---|
| sky130 | 0.545 um | 0.585 um |
| sg13g2 | 0.49 um | 0.555 um |

These are the largest over the sweep of ring_contacts_sweep_every_side, which the check prints
(`KRAB_TESTS=test_ring_contacts.tcl make tests` at commit 61ccfcf). One missing cut in a stripe
leaves 0.68 um.

The check prints the limits, then each cell with its cut counts, then the largest distance from a
side's end to its nearest cut and the largest gap over the cells, then a count of good and bad
cells. For the SKY130 gallery's guard ring it prints
`ring-contacts: guard_ring: cuts left 20, right 20, bottom 31, top 31: good`. A bad cell is marked
BAD, with a line for each bad side that names the side and the measure past its limit.

To check a gallery, run it on each GDS:

    for f in build/sky130/gds/*.gds; do python3 checks/ring_contacts.py sky130 $f; done

| exit status | when |
|---|---|
| 0 | every side of every cell checked is good |
| 1 | a cell has a bad side, or has no closed ring of tap |
| 2 | the check could not run: an unknown kit (the message names sky130 and sg13g2), `PDK_ROOT` not set, the layer properties missing or without the layer, the GDS missing or unreadable, a named cell not in the GDS, a GDS without cells, or an error in the check itself |

It judges the largest ring only, so a second ring inside it is not checked.

## Kit adapter

prims/kit/KIT.tcl holds what the generators ask of a kit. It names Magic's tech, the kit folder
under `$PDK_ROOT` and the Tcl namespace of the kit's device generators. It lists the wiring
layers (m1, m2, m3 for metal1, metal2, metal3), the layers of a unit device's .mag, the MOS roles
and the rule values. It has the procedures that give a unit's device parameters and xschem
instance, and that paint a tap stripe with its contacts to metal1, a tap stripe with contacts to
li only, a via1, a via2 and an n-well. `local_taps` says whether the kit has the li-only stripe:
SKY130 has, SG13G2 has no layer below metal1 to make one.

A block at the end of each adapter serves krab::npnarray. It lists the kit's NPN units (`npn`)
and has the procedures that give a unit's geometry without drawing it (`npn_geometry`: its
outline, the space between units and around Q2, the height of each pin's metal2 track and the
shapes that join a pin to it or tie a dummy), draw or read the unit (`npn_draw`), fill the wells
between the units (`npn_wells`) and give the unit's xschem instance (`npn_symbol`). The SKY130
block adds two rule values, dnwell_space (6.3 um, dnwell.3) and dnwell_inset (0.4 um, how far the
kit cell's deep n-well lies inside its edge).

The MOS roles of SKY130:

| role | type | kit device | xschem symbol | wmin, um | lmin, um |
|---|---|---|---|---|---|
| nmos | n | sky130_fd_pr__nfet_01v8 | sky130_fd_pr/nfet_01v8.sym | 0.42 | 0.15 |
| nmos_lvt | n | sky130_fd_pr__nfet_01v8_lvt | sky130_fd_pr/nfet_01v8_lvt.sym | 0.42 | 0.15 |
| pmos | p | sky130_fd_pr__pfet_01v8 | sky130_fd_pr/pfet_01v8.sym | 0.42 | 0.15 |
| pmos_lvt | p | sky130_fd_pr__pfet_01v8_lvt | sky130_fd_pr/pfet_01v8_lvt.sym | 0.42 | 0.35 |
| pmos_hvt | p | sky130_fd_pr__pfet_01v8_hvt | sky130_fd_pr/pfet_01v8_hvt.sym | 0.42 | 0.15 |

The MOS roles of SG13G2, whose devices have one threshold each:

| role | type | kit device | xschem symbol | wmin, um | lmin, um |
|---|---|---|---|---|---|
| nmos | n | sg13_lv_nmos | sg13g2_pr/sg13_lv_nmos.sym | 0.15 | 0.13 |
| pmos | p | sg13_lv_pmos | sg13g2_pr/sg13_lv_pmos.sym | 0.15 | 0.13 |

A role that the kit lacks, such as pmos_lvt on SG13G2, fails on `-device` with the kit's roles.
The unit is drawn without the kit generator's own via1 and metal2 on its stripes and gates, and
without its port labels, so that the array's metal2 can cross it.

For the resistor array the adapter has the variable `resistor` (how the unit is drawn, its widths
or its least and greatest width, its least length and the layers of its .mag), the rule
res_space, and two procedures: res_cell gives the device generator's or the PCell's call of one
unit, and res_symbol its xschem instance (section "Resistor array").

The rule values that set a cell's geometry, in um, with the kit rules they come from:

| rule | SKY130 | SG13G2 | what it is |
|---|---|---|---|
| grid | 0.005 | 0.005 | the grid every size and coordinate is on |
| device_grid | 0.01 | 0.01 | the grid of -w and -l, on which the kit's device generator draws |
| unit_space | 0.27 | 0.22 | space between the outlines of two units of a row (SKY130 difftap.3; SG13G2 Act.b raised to M1.e) |
| tap_space | 0.27 | 0.33 | space between a guard ring and the one device it encloses (SKY130 difftap.3; SG13G2 pSD.i and pSD.j with pSD.d1 and pSD.c1) |
| ring_width | 0.50 | 0.50 | default tap width of a ring |
| ring_min | 0.41 | 0.30 | least tap width of a ring, a contact with tap around it |
| nwell_over | 0.18 | 0.31 | n-well beyond p diffusion and n tap (SG13G2 NW.c, NW.d, NW.e) |
| bus_w | 0.38 | 0.30 | width of a metal2 bus, over a via1 or via2 and its enclosure |
| route_pitch | 0.56 | 0.56 | pitch of the buses, and the grid of the columns, the port stubs and the cell's edges |
| col_w | 0.40 | 0.40 | width of a metal3 column |
| col_pitch | 1.12 | 1.12 | pitch of the metal3 columns |
| margin | 0.60 | 0.60 | space kept between devices, buses, columns and ring |
| riser_w | 0.23 | 0.26 | width of the metal1 from a gate to its bus |
| m1_overlap | 0.05 | 0.05 | reach of a dummy's shorting metal1 into its stripes |
| m1_area | 0.083 | 0.09 | least metal1 area, um2, to which a lone gate pad or stripe is widened (SKY130 met1.6; SG13G2 M1.d) |
| latchup_reach | 15.0 | 20.15 | latch-up distance from a tap's contact centre line to any diffusion (SKY130 LU.2, LU.3; SG13G2 LU.a, LU.b) |

Magic checks the SKY130 latch-up rules by growing the 0.17 um tap contacts by 14.915 um, and the
SG13G2 ones by growing the tap diffusion by 20 um. A ring_min tap of SG13G2 reaches 0.15 um beyond
its contact's centre line, hence 20.15 um. A wider tap reaches further, so the value is on the safe
side for it.

## How a cell is drawn and wired

A unit is one device of the kit's own Magic device generator with the given w, l and nf, with
gate contacts on top only and no ring of its own. For a short gate with several fingers the kit
draws gate contacts below the stripes as well (on SKY130 an nfet at -l 0.15 and a pfet at
-l 0.25 with two fingers have them, an nfet at -l 0.26 has not; on SG13G2 an nfet at -l 0.13
with two fingers has them on top only), where the array's
wiring would short them, so a mirror or a pair with such a unit fails on `-l` and writes nothing.
Give a longer `-l` or `-nf 1`. The generator reads the unit's metal1 back from
its .mag to find the source and drain stripes and the gate pads: a stripe lies on the unit's
diffusion, a gate pad beyond it. A unit narrower than its contacts, such as an SG13G2 unit at
-w 0.15, has its diffusion widened under the contacts and its stripes below the unit's middle. Magic writes that .mag in lambda
when all of the unit lies on the lambda grid and in half lambda otherwise, and the reader takes the
unit from the file's magscale line. Units sit in rows at a pitch of
the unit's width plus `unit_space`.

From left to right a cell holds the ring, a margin, the units, a margin, the metal3 columns, a
margin and the ring. From the bottom, each row holds one metal2 bus per source or drain net of the
row, the units a margin above them, then one metal2 bus per gate net, and a free route pitch. The
columns, the buses and the cell's width and height are on the route grid, so cells abut without
jogs.

Each unit joins its gate pads with metal1 and rises on metal1 to its gate net's bus, with a via1.
Its stripes are sources and drains in turn from the left, and each falls on metal1 to its net's
bus, with a via1. Each bus runs on metal2 from its leftmost via to its net's column, with a via2.
Each net has one metal3 column, in port order from the left, from its lowest bus up through the
ring to one route pitch above the ring. That last route pitch is the port stub, labelled with the
port's name.

A dummy unit has its stripes and gate pads joined by metal1, and metal1 joins it sideways to the
ring, across any other dummies on that side. The ring is tap of the `-ring` width whose outer
edge is the cell's edge. n units get a substrate (p tap) ring. p units sit in an n-well over the
whole cell and get a well (n tap) ring. B is labelled on the metal1 of the ring's top side.

### Wide buses

A branch's source current leaves its units through their via1s, its bus, one via2 and its column.
Where branches carry unequal currents, the drop along that path differs between them and shows as
a ratio error. Magic's SG13G2 tech extracts 9 ohm for each via1 and via2, so at tens of uA a
single via2 alone costs a few tenths of a mV. With `-bus N` each source and drain bus spans N
route tracks, with metal2 filled between them, a via1 on each track under every stripe and a via2
on each track at the column. Each such bus adds N - 1 route pitches to its row. Gate buses keep
one track. Give `-bus 2` or more to a cell whose branches carry tens of uA or whose units are
many: both galleries' 1:8 pair (40 uA in D2) meets its 1 % ratio row with `-bus 2` and missed it on
SG13G2 without (Mirror and pair bench of the SKY130 gallery, sections Figures and Figures on
SG13G2).

### Taps inside the ring

Every diffusion must lie within `latchup_reach` of a tap contact of the right type (p diffusion
of an n tap, n diffusion of a p tap). The distance is counted as Magic counts it, in squares, as
the longer of the distances along x and along y. In most cells the ring alone keeps it. Before
it draws, the generator lays the cell out and tests each unit's outline against the reach of the
ring's contacts. When the ring is not enough, it adds taps in these steps and draws the first
that keeps the distance.

| step | taps | what they cost |
|---|---|---|
| 1 | with two rows or more, a stripe between each two rows, across the cell from ring to ring | two route pitches of height per stripe |
| 2 | the stripes, and a column beside every unit, from the ring's bottom side to its top side | the unit pitch grows by 2 x `tap_space` + `ring_min`, and the first unit moves in by as much |
| 3 | a stripe just below and a stripe just above each row's units, between the units and the row's buses, across the cell from ring to ring, without the stripes between rows and the columns; on a kit with `local_taps` only (SKY130) | each row grows by `tap_space` + `ring_min` below its units, and by as much rounded up to the route pitch above them |

Stripes and columns are `ring_min` wide, of the ring's type, on the bulk net, and joined to the
ring. A stripe between rows keeps more than a margin from the buses either side. A column keeps
`tap_space` from the units beside it and a margin from the ring. Their metal1 crosses no riser or
bus, only the dummies' shorting metal1, which is on the bulk net too. A stripe beside a row keeps
`tap_space` from the units and a margin from the buses. The metal1 risers from the units to the
buses cross it, so it carries no metal1: on SKY130 it is tap, contacts and li, and its li joins
the li of the ring's contacts at both ends. A cell that the ring keeps in reach is drawn as it
would be without these steps, and a cell that step 1 or 2 keeps in reach is drawn as it would be
without step 3.

The columns reach a unit from both sides, so they cover a unit up to twice the distance less
the column's offset wide. On SKY130 a column's contact centre lies 0.475 um from the unit, so
that is 29.05 um. The stripes beside a row reach a unit from below and above in the same way, so
they cover a unit up to 29.05 um tall, counted over its whole outline with the gate pads. Columns
add no reach to those stripes, because a unit too wide for the columns and too tall for the
stripes is out of reach of both at its centre. A unit more than 29.05 um wide and more than
29.05 um tall makes the generator fail on `-w` with the latch-up distance in the message, and
write nothing. Give a smaller `-w`, `-l` or `-nf`. With `-w 40 -nf 2` a unit is 29.05 um wide at
`-l 14.09`, which is drawn with columns, and 29.07 um at `-l 14.1`, which is refused, because
its fingers of 40 um are too tall for the stripes. The test case prims_latchup_refused holds
both (`make tests` at commit 8d50d17). The test case
prims_latchup_beside_refused holds the limit of the stripes beside a row with units of `-l 4` and
`-nf 8`, 34.61 um wide. At commit e57a163, `make tests` prints these units.

| call | unit height, um | outcome |
|---|---|---|
| nfet pair, `-w 28.48` | 29.05 | drawn with stripes beside the row |
| nfet pair, `-w 28.49` | 29.06 | refused |
| pfet mirror, `-w 28.43` | 29.045 | drawn with stripes beside the row |
| pfet mirror, `-w 28.44` | 29.055 | refused |

SG13G2 has no step 3, so there a unit that the ring does not reach from above and below must be at
most as wide as the columns reach. A column's contact centre lies 0.48 um from the unit, so that is
39.34 um. With `-w 40 -nf 2`, a unit is 39.34 um wide at `-l 19.14`, which is drawn with columns,
and 39.36 um at `-l 19.15`, which is refused (test case prims_latchup_refused_sg13g2, `make tests`
at commit 2abf466). The gallery signs off a unit of that width with eight fingers, `-w 40 -l 4.5
-nf 8` (cell nfet_pair_tap_columns_reach_edge).

The generator lays the rows out before it removes the cell's files of an earlier run, so a refusal
leaves them as they were.

## Patterns

The pattern puts letters in rows. Letter A is the first branch (D0 of a mirror, device 1 of a
pair), B the second, and so on. A branch's unit count is k × units for ratio step k of a mirror,
and units or ratio × units for device 1 or 2 of a pair. The dummies are added at both ends of each
row afterwards.

| pattern | rows | rule | example |
|---|---|---|---|
| interdigitated | 1 | unit k of a branch of c units sits at (k + 1/2)/c of the row, ties in branch order | counts 2 and 2 give ABAB |
| centroid | 1 | each branch halved and interleaved, then mirrored into one palindrome row, an odd branch at the centre | counts 2 and 2 give ABBA, 1 and 8 give BBBBABBBB |
| centroid | 1, three or more odd branches | a palindrome around a searched central block, described below | counts 3, 3 and 1 give ABBCAAB |
| centroid | 2 | each branch halved and interleaved into the first row, the second row is its mirror image | counts 4 and 4 give ABAB/BABA |
| letters | as written | rows of capital letters split by / | ABBA/BAAB |

A centroid pattern puts the centroid of every branch exactly on the centre of the array. Whether
it can do so depends only on the unit counts, and the generator checks three rules before it
draws. A set of counts that breaks one has no common-centroid arrangement at all, so the generator
refuses it with a message on `-pattern` that states the rule, its reason and the counts.

| rule | reason |
|---|---|
| with `-rows 2`, every branch has an even count | A branch is centred between the two rows only when it has as many units in each row. |
| in one row, an odd number of branches have an odd count, or none does | In a row of N units at places 0 to N − 1, a branch of k units is centred when its places sum to k (N − 1)/2. For an odd k this is a whole number only when N is odd, and N is odd only when an odd number of branches have an odd count. |
| in one row, at most one branch has a single unit | The unit of such a branch must sit on the centre place, and there is only one. |

So a pair with `-units 1 -ratio 3` (counts 1 and 3) is refused in one row and in two, and a mirror
with `-ratio 1:1:3 -units 1` is refused because A and B each have a single unit. With `-units 2`
every count of a mirror or a pair is even, and both forms always draw it.

Each refusal ends with the options that give a pattern for the same ratio, in this order:

| remedy | named when | why it gives a pattern |
|---|---|---|
| `-rows 1` | the refusal is for two rows, and one row of the same counts passes the rules and the search | one row admits one odd branch |
| `-units U+1`, with the counts it gives | always | a refusal needs an odd count, so `-units` U is odd, and U+1 is even (at most 16), which makes every count even |
| `-pattern interdigitated` (with `-rows 1` after a two-row refusal) | always | it draws any counts, though it is not common-centroid |

For example `krab::pair sky130 p -units 1 -ratio 2 -rows 2` ends with "Each of these gives a
pattern: -rows 1; -units 2 (unit counts 2, 4); -pattern interdigitated -rows 1 (not
common-centroid)." A remedy passes the pattern rules. The row length and latch-up checks still
apply to the cell it gives, and they name their own remedies.

| odd counts among the branches | one row | two rows |
|---|---|---|
| none | palindrome | mirrored rows |
| one | palindrome, the odd branch's odd unit on the centre place | refused |
| two, four, six or eight | refused | refused |
| three, five or seven, at most one of a single unit | searched row | refused |
| three, five or seven, two or more of a single unit | refused | refused |

No palindrome centres three or more odd branches, yet a centred row exists in many cases. For
counts 3, 3 and 1 the row ABBCAAB puts A at places 0, 4 and 5, B at 1, 2 and 6 and C at 3, and
each branch's places sum to three times its count. The generator keeps most of each branch in the
interleaved palindrome, around a central block. The block holds each odd branch's odd unit and
the fewest pairs lent by the branches that centre it, preferring pairs from branches that have
many. A depth-first search places the block's units so that each branch's offsets from the centre
sum to zero, trying the interleaved letter first at each place. It counts its steps and stops
after 200000, so the same counts give the same row on every machine. When it finds no row within
that bound, the generator fails on `-pattern` with a message that says so and names the same
remedies. Every list of 2 to 4
branches of 1 to 7 units that the rules admit is drawn centred, as the document "The project's own
tests", section The centroid sweep, shows.

These other patterns fail too, with a message on `-pattern` or `-rows`:

| case | fails |
|---|---|
| interdigitated with -rows 2 | always |
| explicit rows | anything but rows of capital letters split by /, rows of unequal length, a branch whose letter count is not its unit count, a letter of no branch |

Explicit rows are your own arrangement. The generator draws them as written, checks only their
letters and counts, not their centroids, and ignores `-rows`.

## Inside the library

Each generator is one file, prims/NAME.tcl, that sources the library files it uses and defines
`krab::NAME`. The library files are split by concern, and each sources the files it needs
itself, so you can source any one of them alone. Sourcing a file twice defines the same
procedures again and resets `krab::build` and the current kit, as a new generator source does.

| file | what it holds | used by |
|---|---|---|
| prims/kit.tcl | the output root `krab::build`, the kit argument and the calls into the current adapter (`krab::kit::use`, `rule`, `mos`, `roles`, `layer`, `get`, `call`, `symdir`) | every other file |
| prims/kit/sky130.tcl, prims/kit/sg13g2.tcl | the kit adapters (section "Kit adapter"), sourced by `krab::kit::use` | kit.tcl |
| prims/kit/sg13g2_pcell.py | writing one of the SG13G2 kit's KLayout PCells to GDS, for the rhigh unit (section "Resistor array") | resarray, through the sg13g2 adapter |
| prims/geometry.tcl | numbers on the grid (`fmt`, `gsnap`, `ongrid`) and rectangles (`grow`, `pieces`, `covered`) | guardring, resarray, npnarray and the files below |
| prims/options.tcl | option parsing and checking (`options`, `peek`), the cell name check | mirror, pair, guardring, resarray, npnarray |
| prims/magic.tcl | drawing in um (`i`, `paint`, `label`, `paint_shapes`), a new edit cell, saving a .mag, reading a .mag's rectangles (`mag_rects`) | mirror, pair, guardring, resarray, npnarray |
| prims/unit.tcl | the unit device: drawing and reading it back (`mos_unit`, `measure_unit`), the gate contact and row length refusals, its schematic devices (`unit_devices`) | mirror, pair, guardring |
| prims/ring.tcl | the closed tap ring (`ring`) and the reach of its contacts (`ring_reach`) | guardring, resarray, npnarray, plan.tcl, array.tcl |
| prims/plan.tcl | the array plan: units, buses, columns and taps in um before anything is drawn, and the latch-up reach test (`plan_taps`, `array_plan`, `plan_in_reach`) | mirror, pair |
| prims/array.tcl | drawing and wiring the planned rows of units with their ring and taps (`unit_array`) | mirror, pair |
| prims/patterns.tcl | the unit patterns: interdigitated, common-centroid rows and their search, explicit rows (`pattern_rows`) | mirror, pair, resarray |
| prims/outputs.tcl | saving the cell, writing its symbol and schematic (`finish`), removing an earlier run's files | mirror, pair, guardring, resarray, npnarray |
| prims/xschem.tcl | the xschem symbol and schematic writer and reader | outputs.tcl, the tests |
| prims/gallery/draw_gallery.tcl | drawing a gallery's cells and writing their GDS (`draw_gallery`) | the gallery scripts |

When you add a generator, you write prims/NAME.tcl with the kit as its first argument, source the
library files it calls, and add a procedure to the library file of its concern only when a second
generator needs it too. A rule value or a layer of a kit goes into both adapters, never into a
library file. No Tcl file under prims/ is over 500 lines.

## Symbol and schematic

CELL.sym is a box of type subcircuit with one pin per port, in port order, the first half
(rounded up) down the left side and the rest down the right. Each pin carries `sim_pinnumber`
1 to N, so the `.subckt` line and every instance of the symbol list the pins in port order. To
place it in your own schematic, put BUILD/<kit>/xschem on xschem's search path with
`XSCHEM_USER_LIBRARY_PATH` and place `{CELL.sym}`.

CELL.sch holds one iopin per port and one kit device per unit and dummy, each pin joined to its
net by a label. Devices are named M, then the drain net, the row and the place in the row
counted with the dummies (MD1_0_1). Dummies are MDUM_row_place with every terminal on B. Each
device has the kit symbol with L, W (the width of all fingers, w × nf), nf, mult=1 and the
model. Parallel units are repeated devices, so no m= is put on a subcircuit.

The writer checks every name and device before it writes, and writes both files through
temporary files, so an error leaves no file. Names that differ only in case fail, because SPICE
reads them as one.

## Netlisting

    prims/netlist.sh KIT CELL...
    prims/netlist.sh --bench KIT TB...

KIT is sky130 or sg13g2. The script reads and writes under the environment variable
`KRAB_BUILD` (a path relative to the working folder is made absolute), or build/ in the
repository when it is not set, so if you set `krab::build` for the
generators, set `KRAB_BUILD` to the same folder. For each CELL, it netlists
KRAB_BUILD/<kit>/xschem/CELL.sch with xschem in batch, with the kit's own xschemrc and
`set lvs_netlist 1`. It writes KRAB_BUILD/<kit>/netlist/CELL.spice, with `.subckt CELL` and the
ports in CELL.sym's order, one line per device in its LVS format, and `.ends`. It prints
`netlist.sh: wrote FILE (N devices, .subckt CELL PORTS)`. `make gallery KIT=sky130` (or `KIT=sg13g2`) runs it on
every schematic of the gallery, then with `--bench` on the gallery's benches.

xschem exits 0 even when a symbol is missing, so the script checks the netlist itself. A cell
fails when

| check | fails when |
|---|---|
| cell name | it is not letters, digits and _, or starts with a digit |
| inputs | CELL.sch or CELL.sym is missing, or CELL.sym has no pins |
| xschem | it exits non-zero or writes no netlist |
| symbols | the netlist says a symbol IS MISSING |
| .subckt | there is no `.subckt CELL` line, or its ports differ from CELL.sym's pins |
| .ends | there is no `.ends` after it |
| devices | the .subckt has fewer device lines than CELL.sch has devices |

A failed cell prints why on stderr and leaves no CELL.spice. Every cell is tried, and the script
exits 1 if any failed. It stops at once with exit 1 on a bad argument, an unknown kit, xschem
missing from PATH, `PDK_ROOT` not set, the kit's xschemrc missing, or `HOME` not set. It makes
`$HOME/.xschem` when it is missing, because xschem needs it.

With `--bench`, each TB is prims/bench/TB.sch, netlisted as a simulation deck (each device in its
own format, the top level not a .subckt) into KRAB_BUILD/<kit>/bench/TB.spice. The gallery's
symbols are on the search path, so a bench places CELL.sym. A bench fails on a bad name, a missing
TB.sch, a non-zero exit of xschem, no deck written or a missing symbol.

## Random draw

The random draw scores the mirror and the pair on option sets that nobody chose. It draws COUNT
option sets from a seed, draws each set in Magic on SKY130, and signs off the cells in DRC and LVS.
It has no SG13G2 profile yet. It is a
score, not a gate, so it runs outside CI, where only its tests run. You run it from the repository
with `PDK_ROOT` set and a writable `$HOME/.xschem`, as for the gallery:

    make draw SEED=1 COUNT=30
    make draw SEED=1 COUNT=30 PROFILE=small

SEED is a whole number and you must give it. COUNT is 30 when you leave it out. PROFILE is
`table`, the default, or `small` (see below). The target runs
prims/draw/draw.py, which needs python3, tclsh, magic, xschem, signoff and git on PATH.

### How the sets are drawn

The sets come from Python's `random.Random(SEED)`. Odd sets are mirrors and even sets are pairs, so
30 sets give 15 of each. Set N is named draw_SEED_N, with N in two digits or more (draw_1_02).
Within a set the options are drawn in the order of its command line, each uniform over the values of
its range. With the profile `table` that is the range of the generator's option table. Those
ranges multiply into rows of thousands of units and fingers of tens of um, which the row bound and
the latch-up reach refuse, and no mirror of 2 to 8 branches of up to 50 steps fits in a row. The
profile `small` narrows the ranges of the sizes and counts to cells that a chip team draws every
day, so that the draw scores the drawing and not only the refusals. Its sets are named
draw_small_SEED_N and built in build/draw/small_SEED. The kit's values (the roles, wmin,
lmin, ring_min and the kit grid) are read from the adapter, so the draw follows the adapter when it
changes.

| option | drawn from, table | drawn from, small | step |
|---|---|---|---|
| -device | the adapter's MOS roles | the same | each role as likely |
| -w | the role's wmin to 50 um | the role's wmin to 10 um | 0.01 um |
| -l | the role's lmin to 20 um | the role's lmin to 4 um | 0.01 um |
| -nf | 1 to 16 | 1 to 8 | 1 |
| -ratio (mirror) | 2 to 8 branches, then each branch's step 1 to 50 | 2 to 4 branches, each step 1 to 8 | 1 |
| -units | 1 to 16 | 1 to 4 | 1 |
| -ratio (pair) | 1 to 50 | 1 to 16 | 1 |
| -pattern | interdigitated or centroid | the same | each as likely |
| -rows | 1 or 2 with centroid, and 1 with interdigitated, the only value it takes | the same | 1 |
| -dummies | 0 to 2 | the same | 1 |
| -diode (mirror) | 0 or 1 | the same | 1 |
| -share (pair) | source or gate | the same | each as likely |
| -ring | the adapter's ring_min to 5 um | the same | the kit grid, 0.005 um on SKY130 |

-w and -l are drawn on 0.01 um, the grid of the kit's device generator, which draws no size between
its steps. Explicit rows of letters are not drawn. Every option is written out on the command line,
so a set is one exact call that you can paste into your own script. To print the sets without
drawing them, run `python3 prims/draw/draw.py sample SEED COUNT [PROFILE]`. At commit 5e97f08,
`python3 prims/draw/draw.py sample 1 2` prints set 2 as

    2 pair krab::pair sky130 draw_1_02 -device pmos_lvt -w 35.87 -l 12.79 -nf 1 -units 15 -ratio 18 -pattern interdigitated -rows 1 -dummies 2 -share source -ring 2.035

The same seed gives the same sets with the same script, and a longer draw starts with the sets of
a shorter one.

### What the draw runs

The draw empties build/draw/SEED, prints every set, then works through the sets one at a time.

| step | what it does | where |
|---|---|---|
| draw | one Magic per set sources the generators, calls the set's command and writes the cell's GDS | build/draw/SEED/sky130, with CELL.tcl, CELL.magic.out and CELL.outcome |
| netlist | prims/netlist.sh with `KRAB_BUILD` set to build/draw/SEED, on each drawn cell | build/draw/SEED/sky130/netlist |
| sign-off | a configuration of each drawn and netlisted cell, run with `signoff run build/draw/SEED/CELL.toml --only drc,lvs`, one cell after the other | build/draw/SEED/CELL.signoff.out, and signoff's own logs in build/signoff/CELL |
| score | reads the cell's drc and lvs items from build/signoff/CELL/report.json, then prints the table and the score | build/draw/SEED/score.md |

Each set gets one of these outcomes.

| outcome | when |
|---|---|
| clean | every drc and lvs item of the cell passed |
| refused: MESSAGE | the generator refused an option, with a message that starts `option -`, or the row length that several options make, with a message that starts `row length:`, and drew nothing |
| drc: RULE (TOOL, N), ... | TOOL (KLayout or Magic) found N violations of RULE, for each rule that failed |
| lvs: REASON | the first reason of the cell's failed LVS item, after the item's name when it is a part such as port_order |
| error: MESSAGE | the generator raised another error, Magic ended without an outcome, prims/netlist.sh failed on the cell, or signoff gave an error item for it, such as a tool that crashed or timed out on the cell |

Each cell is signed off in a run of its own, because signoff checks all the cells of a run in one
Magic DRC, whose time-out then ends the check of every cell. In a run of one cell, a check that
signoff could not run, for example because a tool timed out, is that cell's error. The largest
sets take long: the ratio, the units and the fingers multiply, so a drawn cell can be far longer
than the gallery's cells, and Magic's DRC of one can take signoff's whole time-out.

A cell that fails DRC and LVS shows both, drc first. The table has the set number, the generator,
the command and the outcome, and the score line closes it:

    draw SEED: C of N clean in DRC and LVS, R refused, F failed

F counts the drc, lvs and error outcomes, so C + R + F = N. score.md names the command and the
commit that it ran at, and says so when tracked files differ from that commit.

| exit status | when |
|---|---|
| 0 | the draw ran to the end, whatever the outcomes |
| not 0 | the draw could not run: a tool missing from PATH, `PDK_ROOT` not set, the adapter not readable, Magic unable to source the generators, signoff exiting with other than 0 or 1, or a report.json that is missing, garbled or without a drc or lvs item of the cell |

### Score

Both draws ran at commit 92488cc, after the generators' mends for the defects that an earlier draw
found (seed 20261225). Every set that was drawn is clean in DRC and LVS. No set failed.

| command | clean | refused | failed | time |
|---|---|---|---|---|
| `make draw SEED=20261226 COUNT=30` | 5 | 25 | 0 | 94 s |
| `make draw SEED=20261226 COUNT=30 PROFILE=small` | 23 | 7 | 0 | 159 s |

The refusals, by the rule that refused them:

| rule | table | small |
|---|---|---|
| row length over 1000 um (see Row length) | 11 | 1 |
| no tap within the latch-up reach (see Taps inside the ring) | 11 | 0 |
| centroid counts (see Patterns) | 3 | 4 |
| gate contacts below the stripes of a short gate with several fingers (see How a cell is drawn and wired) | 0 | 2 |

In the table profile every mirror was refused, 9 of the 15 for their row length, and the five clean
cells are pairs. The 11 latch-up refusals have fingers of 22 to 48 um on units of 34 to 295 um, too
wide for the tap columns. Since commit d6ef44f the generator draws tap stripes just below and
above a row, between its units and its buses (step 3 of Taps inside the ring), which reach nfet
fingers of up to about 28.4 um. Sets 8 and 28, with fingers of 22.45 um and 27.44 um, are then
refused for their row length instead of the latch-up distance, as the test case
draw_latchup_sets_row_length holds: at commit e57a163, `make tests` prints rows of 15940.16 um
and 3331.8 um. The test case draw_latchup_row_stripes draws set 8's unit
with counts that the row bound admits.
build/draw/SEED/score.md and build/draw/small_SEED/score.md hold each set's command and outcome.
