# Adds to Magic's GDS of a drawn cell the resistor marks that Magic does not write (signoff help drawn,
# traps): EXTBlock (111/0) over every rppd and rhigh, the union of its pSD (14/0) and SalBlock (28/0);
# and nSD (7/0) over every rhigh, equal to its pSD, as in the kit's own rhigh cell.
# Run: klayout -zz -r layout/marks.py -rd gds=build/layout/ptat_core.gds   (rewrites the file in place)
import pya

ly = pya.Layout()
ly.read(gds)
psd = ly.layer(14, 0)
salb = ly.layer(28, 0)
extb = ly.layer(111, 0)
nsd = ly.layer(7, 0)
done = []
for cell in ly.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salb))
    cell.shapes(extb).insert(body.merged())
    if kind == "rhigh":
        cell.shapes(nsd).insert(pya.Region(cell.shapes(psd)).merged())
    done.append(cell.name)
if not done:
    raise SystemExit("marks.py: no rppd or rhigh cell in " + gds)
ly.write(gds)
print("marks.py: EXTBlock on %s; nSD on the rhigh" % ", ".join(done))
