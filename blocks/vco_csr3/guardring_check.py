# Guard-ring rule check on a sky130 GDS, run by KLayout in batch (called from guardring_check.tcl):
#   klayout -b -r guardring_check.py -rd gds=FILE -rd cell=TOP ?-rd gap=UM?
# Rules (sky130 GDS layers):
#   ring   : a tap polygon (p: tap & psdm outside nwell; n: tap & nsdm inside nwell) with a hole
#            (a closed loop), contacted along its whole length, and metal1 over its whole centre
#            line. Contacted, exactly: every point of the ring lies within GAP/2 of a licon cut
#            on the ring, in x and in y (the cuts sized by GAP/2, square corners), and likewise
#            of an mcon cut. Along a straight side this is: neighbouring cuts at most GAP apart
#            edge to edge (a gap of GAP passes, GAP + 1 dbu fails; GAP an even number of dbu), and no point across the ring
#            farther than GAP/2 from the cut row.
#   G1     : every nfet gate (poly & diff outside nwell) lies in the hole of a p ring whose hole
#            holds no n-well (a ring dedicated to the nfets)
#   G2     : every pfet gate (poly & diff inside nwell) lies in the hole of an n ring
#   G3     : one p ring's hole holds every transistor (the whole core is surrounded)
# Prints "RING kind ..." lines, "FAIL rule: reason" lines and a last line "RESULT PASS|FAIL".
import klayout.db as db

# the contact gap limit (um); -rd gap=X overrides it
GAP = float(gap) if 'gap' in globals() and gap else 1.2

L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         mcon=(67, 44), met1=(68, 20), nsdm=(93, 44), psdm=(94, 20))
ly = db.Layout()
ly.read(gds)
top = ly.cell(cell) if cell else ly.top_cell()
um = lambda x: int(round(x / ly.dbu))
print("RULE contact gap %.3f um (cuts sized by %d dbu of %.4f um)" % (GAP, um(GAP) // 2, ly.dbu))
R = {}
for k, (l, d) in L.items():
    li = ly.find_layer(l, d)
    R[k] = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

gates = (R['poly'] & R['diff'])
ngates = gates - R['nwell']
pgates = gates & R['nwell']
fails = []
rings = []
for kind, taps in (('p', (R['tap'] & R['psdm']) - R['nwell']), ('n', (R['tap'] & R['nsdm']) & R['nwell'])):
    for p in taps.merged().each():
        box = p.bbox()
        where = "%s ring at (%.2f,%.2f)-(%.2f,%.2f)" % (kind, box.left * ly.dbu, box.bottom * ly.dbu, box.right * ly.dbu, box.top * ly.dbu)
        if p.holes() == 0:
            if box.width() > um(5) and box.height() > um(5):
                fails.append("ring: open %s tap structure (no closed loop): %s" % (kind, where))
            continue
        pr = db.Region(p)
        hull = db.Region(db.Polygon([pt for pt in p.each_point_hull()]))
        hole = hull - pr
        ok = True
        for c in ('licon', 'mcon'):
            bare = pr - (R[c] & pr).sized(um(GAP) // 2)
            if not bare.is_empty():
                b = bare.bbox()
                fails.append("ring: %s not contacted: %s contact gap over %.3f um at (%.3f,%.3f)-(%.3f,%.3f), %s" % (
                    kind, c, GAP, b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu, where)); ok = False
        bare = pr.sized(-um(0.2)) - R['met1']
        if not bare.is_empty():
            fails.append("ring: %s metal1 not continuous over the ring %s" % (kind, where)); ok = False
        if ok:
            rings.append((kind, hole, where))
            print("RING %s closed and contacted, encloses %d nfet / %d pfet gates" % (
                where, ngates.inside(hole).count(), pgates.inside(hole).count()))

def covered(g, holes):
    out = g.dup()
    for h in holes:
        out = out.not_inside(h)
    return out

pdedic = [h for k, h, w in rings if k == 'p' and (h & R['nwell']).is_empty()]
nholes = [h for k, h, w in rings if k == 'n']
left = covered(ngates, pdedic)
if ngates.count() and not left.is_empty():
    b = left.bbox()
    fails.append("G1: %d nfet gate(s) not inside a closed contacted p-tap ring, e.g. at (%.2f,%.2f)" % (left.count(), b.left * ly.dbu, b.bottom * ly.dbu))
left = covered(pgates, nholes)
if pgates.count() and not left.is_empty():
    b = left.bbox()
    fails.append("G2: %d pfet gate(s) not inside a closed contacted n-tap ring, e.g. at (%.2f,%.2f)" % (left.count(), b.left * ly.dbu, b.bottom * ly.dbu))
if not any(gates.not_inside(h).is_empty() for k, h, w in rings if k == 'p'):
    fails.append("G3: no closed contacted p-tap ring surrounds all %d transistors" % gates.count())
print("GATES %d nfet %d pfet" % (ngates.count(), pgates.count()))
for f in fails:
    print("FAIL " + f)
print("RESULT " + ("PASS" if not fails and gates.count() else "FAIL"))
