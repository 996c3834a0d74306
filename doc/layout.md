# Layout of the SKY130 OTA

`weyr layout sky130` draws the OTA from the design point and from the netlist that `weyr netlist sky130` wrote. It writes the Magic Tcl to build/sky130/layout/ota.tcl and runs Magic in batch, which saves ota.mag and one cell for each distinct set of device parameters. The devices come from the kit's generators (magic::gencell). The tap rings, the metal2 bars, the metal3 wires and the metal4 tracks are painted by weyr. Every length is held in nm on Magic's 5 nm grid.

## Floorplan

The devices are placed in islands. An island holds devices of one kind (n or p) and one body inside a tap ring of that body, so lvt and regular devices may share one. The islands stand in rows, and every row has a routing channel above and below it. The floorplan (FLOORPLAN in weyr/layout.py) names the devices, never their finger counts, so a device grows in place when the sizing changes.

| Row | Island | Ring | Devices |
|---|---|---|---|
| 1 | bias | n tap on vdd | xbsn over xref, the tail xtail in two rows, xbsm over xbpc and xbtl |
| 2, upper | cascode | n tap on vdd | the chopper xc1a xc1d xc1c xc1b over the cascodes xpc1 xpc2 |
| 2, lower | nmos | p tap on vss | xbcm over xbcc and the start-up device xbsu, the loads xl1 xl2 in two rows each over xnc1 xnc2 xc2a xc2c xc2d xc2b, xbsk over xbnc |
| 2 | pair | n tap on tail, in a p tap ring on vss | xp1, xp2 and the dummies xpd in common-centroid rows |

An island is built from columns, left to right. A column is either a stack, with devices side by side in an upper tier and more below them, or one tall device. A tall device has its fingers in two rows. It may also stand in a tier, where its upper row shares the centre line of the tier's other devices. A tall device with an odd finger count has one finger more in its upper row, and each row is then a generated cell of its own, because the generator draws equal rows only.

The pair's rows follow `layout.pair` of the design point. Each row is ABBA repeated and every other row is mirrored, with `dummies` fingers of xpd at both ends of each row.

## Matching

Matched devices are placed side by side in one tier: xc1a xc1d | xc1c xc1b, xpc1 | xpc2, xnc1 | xnc2, xc2a xc2c | xc2d xc2b and xl1 | xl2.

The CMFB reference vbcm copies a finger of the load, so its devices are placed next to the devices they copy. The replica xbcm and the sink xbsk, both fingers of the load, stand at the two ends of the loads and on the centre line of the loads' upper row. The replica's cascode xbcc is placed below the replica, so that their shared node vrd is tied inside the island. The start-up device xbsu stands beside xbcc, under the replica, whose gate node vbcm it feeds. In the bias island the mirrors of ibias (xbsn and the replica's source xbsm) flank the tail, and the level shifter xbtl is placed beside the pcas diode xbpc, whose finger it repeats.

## Wiring

Every row of fingers carries a metal2 bar for each source and drain net, inside the diffusion where the bars fit and below it otherwise, and a bar for each gate net along its poly contacts. Bars of one net in one island are tied by metal3 where they overlap. A net that is tied together inside its only island needs no track. Otherwise one metal3 drop takes each group of tied bars to a metal4 track in the channel above or below its row. The upper island of row 2 is wired from the channel above the row and the lower one from the channel below. A net that has tracks in several channels is joined by a metal3 trunk to the left or right of the islands. vdd is the rail on top of the cell and vss the rail at the bottom.

When a drop finds no free room in an island, the device that owns the bar is widened by 0.8 um and the plan is made again, up to 40 times.

Every port is labelled on metal4 at the start of its first track, in the port order of the netlist.

## Checks

DRC and LVS of the cell are run by `signoff run signoff/integrator_sky130.toml --only drc,lvs`, and the extracted netlist by `--only pex`. tests/test_layout.py checks that the floorplan places every device of the netlist exactly once, the split of a tall device with an odd finger count, the common-centroid order of the pair, and that Magic labels every port. These tests use tests/cases/point_replica_bias.toml, whose loads have an odd finger count.
