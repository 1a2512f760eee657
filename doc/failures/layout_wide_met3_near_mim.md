# Wide met3 beside a wire and beside a MIM

The first draw of the LNA's ground tie failed DRC in both decks. The met3
pillar and plate above the LNA ring are wider than 3 um, and they kept only
0.3 um from the IREF and VCAS wires: m3.3cd in KLayout and met3.3d in Magic
ask 0.4 um from wide met3. Magic also flagged capm.11 49 times, because Mv's
extended source bar and the VCAS branch's met3 column ran 0.5 um from Cb's
capm, and met3 that is not part of the capacitor's own bottom plate must keep
1.34 um from a MIM.

Fix: the pillar and plate keep 0.4 um from the IREF and VCAS wires, and the
source bar and the column are drawn into Cb's bottom plate, so they are part
of its met3 rather than unrelated metal beside it.
