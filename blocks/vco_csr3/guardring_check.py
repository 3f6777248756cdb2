# Guard-ring rule check on a sky130 GDS, run by KLayout in batch (called from guardring_check.tcl):
#   klayout -b -r guardring_check.py -rd gds=FILE -rd cell=TOP
# Rules (sky130 GDS layers):
#   ring   : a tap polygon (p: tap & psdm outside nwell; n: tap & nsdm inside nwell) with a hole
#            (a closed loop), contacted along its whole length: no stretch of more than ~1.2 um
#            without licon, none without mcon, and metal1 over its whole centre line.
#   G1     : every nfet gate (poly & diff outside nwell) lies in the hole of a p ring whose hole
#            holds no n-well (a ring dedicated to the nfets)
#   G2     : every pfet gate (poly & diff inside nwell) lies in the hole of an n ring
#   G3     : one p ring's hole holds every transistor (the whole core is surrounded)
# Prints "RING kind ..." lines, "FAIL rule: reason" lines and a last line "RESULT PASS|FAIL".
import klayout.db as db

L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         mcon=(67, 44), met1=(68, 20), nsdm=(93, 44), psdm=(94, 20))
ly = db.Layout()
ly.read(gds)
top = ly.cell(cell) if cell else ly.top_cell()
um = lambda x: int(round(x / ly.dbu))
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
            bare = pr - (R[c] & pr).sized(um(0.6))
            if not bare.is_empty():
                fails.append("ring: %s not contacted (%s gap) %s" % (kind, c, where)); ok = False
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
