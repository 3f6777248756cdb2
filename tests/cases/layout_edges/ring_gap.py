# Synthetic guard ring for the contact-gap rule of blocks/vco_csr3/guardring_check.py, written
# with klayout.db (run: klayout -b -r ring_gap.py -rd out=F.gds -rd cell=C -rd which=licon|mcon
# -rd gap=UM ...). Why not Magic: Magic generates the licon/mcon cuts of a contact area itself,
# on its own pitch, so a gap of an exact size between two cuts cannot be drawn there.
# A square p-tap ring (tap + psdm + metal1, centre line a square of side `side`, width `width`),
# licon and mcon cuts (`cut` square) centred on the centre line: one at each corner, the rest
# no more than `pitch` apart centre to centre, except on the bottom side where two `which` cuts
# are exactly `gap` apart edge to edge around the middle (the other cut layer stays regular).
# Inside: one nfet gate (diff crossed by poly), so the rules G1/G3 have a transistor to hold.
# Sizes in um, every one a parameter (-rd name=value).
import math
import klayout.db as db

P = dict(side=8.0, width=0.43, cut=0.17, pitch=0.6, gap=1.2, psdm_encl=0.125,
         diff_w=2.0, diff_h=1.0, poly_w=0.15, poly_ext=0.25)
for k in list(P):
    if k in globals() and globals()[k] != "":
        P[k] = float(globals()[k])
WHICH = globals().get('which', 'licon')
CELL = globals().get('cell', 'ring_gap')
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell(CELL)
n = lambda x: int(round(x / ly.dbu))
L = dict(diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
         met1=(68, 20), psdm=(94, 20))
li = {k: ly.layer(a, b) for k, (a, b) in L.items()}
S, W, C = n(P['side']), n(P['width']), n(P['cut'])

def ring(grow):
    h = W // 2 + n(grow)
    return db.Region(db.Box(-h, -h, S + h, S + h)) - db.Region(db.Box(h, h, S - h, S - h))

for k in ('tap', 'li', 'met1'):
    top.shapes(li[k]).insert(ring(0))
top.shapes(li['psdm']).insert(ring(P['psdm_encl']))

def fill(a, b):
    """cut centres from a to b (both included), no more than pitch apart"""
    k = max(1, int(math.ceil((b - a) / float(n(P['pitch'])))))
    return [a + int(round((b - a) * i / float(k))) for i in range(k + 1)]

def centres(special):
    pts = set()
    for x in fill(0, S):
        pts.add((x, S)); pts.add((0, x)); pts.add((S, x))
    if special:
        g = n(P['gap'])
        x1 = S // 2 - (g + C) // 2
        x2 = x1 + C + g
        for x in fill(0, x1) + fill(x2, S):
            pts.add((x, 0))
    else:
        for x in fill(0, S):
            pts.add((x, 0))
    return pts

for k in ('licon', 'mcon'):
    for x, y in centres(k == WHICH):
        top.shapes(li[k]).insert(db.Box(x - C // 2, y - C // 2, x - C // 2 + C, y - C // 2 + C))

dw, dh, pw, pe = n(P['diff_w']), n(P['diff_h']), n(P['poly_w']), n(P['poly_ext'])
cx, cy = S // 2, S // 2
top.shapes(li['diff']).insert(db.Box(cx - dw // 2, cy - dh // 2, cx + dw // 2, cy + dh // 2))
top.shapes(li['poly']).insert(db.Box(cx - pw // 2, cy - dh // 2 - pe, cx - pw // 2 + pw, cy + dh // 2 + pe))
ly.write(out)
print("WROTE %s %s gap %.3f um" % (out, WHICH, P['gap']))
