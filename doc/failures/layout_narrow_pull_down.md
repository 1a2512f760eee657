# Narrow pull-down segments

The first LVS run of the new trigger failed on the detector pull-down: Xd1 was
res_high_po W=0.35 L=59.4 in the schematic and L=53.175 in the layout. Magic
extracts a 0.35 um segment as the kit's fixed-width res_high_po_0p35, which
LVS reads as res_high_po at w 0.35, and the layout drew 17.725 um segments.
The schematic listed the generic res_high_po at l 19.8, and the two models do
not agree at 0.35 um: 22.5 kohm for res_high_po_0p35 at l 19.8 against
20.2 kohm for the generic model, at tt.

Fix: the schematic lists Xd1 to Xd3 as res_high_po_0p35 at l 17.725, the
length that gives the generic segment's 20.2 kohm at tt, and the layout draws
that length. The schematic and the extracted core now simulate one model.

The same run failed DRC on rpm.2 and psdm.1. The rpm and psdm of a 0.35 um
segment, drawn per segment, leave a 0.13 um gap at the 1.4 um pitch, where
those of a 0.69 um segment overlap. Each chain now carries one rpm and one
psdm box over all its segments.
