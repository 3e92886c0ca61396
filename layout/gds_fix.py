# ---------------------------------------------------------------------------
# gds_fix: nSD and EXTBlock of rhigh, which Magic leaves out of its GDS
# ---------------------------------------------------------------------------
# klayout -b -r layout/gds_fix.py -rd gds=build/layout/ppfamp.gds  (in place)
#
# Magic writes an rhigh with pSD but without nSD (7/0) and EXTBlock (111/0).
# The kit's rhigh has nSD equal to pSD (Rhi.b) and EXTBlock over the whole
# poly, 0.18 um past it (Rhi.e); Magic's GDS reader also needs both to see an
# rhigh again. Each rhigh cell gets nSD = its pSD and EXTBlock = the bounding
# box of its poly grown by 0.2 um (as the kit's rhigh PCell draws them).

import sys

import pya


def fail(msg):
    print(f"gds_fix: {msg}", file=sys.stderr)
    sys.exit(1)


GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.2

ly = pya.Layout()
ly.read(gds)  # noqa: F821 (set by -rd)
dbu = ly.dbu
li = {k: ly.layer(*k) for k in (GATPOLY, PSD, NSD, EXTBLOCK)}
found = done = 0
for cell in ly.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    found += 1
    if not cell.shapes(li[NSD]).is_empty():
        continue  # mended by an earlier run
    psd = pya.Region(cell.shapes(li[PSD]))
    poly = pya.Region(cell.shapes(li[GATPOLY]))
    if psd.is_empty() or poly.is_empty():
        fail(f"{cell.name} has no pSD or no poly")
    cell.shapes(li[NSD]).insert(psd)
    box = poly.bbox().enlarged(round(GROW_UM / dbu), round(GROW_UM / dbu))
    cell.shapes(li[EXTBLOCK]).insert(box)
    done += 1
if found == 0:
    fail(f"no rhigh cell in {gds}")  # noqa: F821
ly.write(gds)  # noqa: F821
print(f"gds_fix: nSD and EXTBlock added to {done} of {found} rhigh cell(s) of {gds}")  # noqa: F821
