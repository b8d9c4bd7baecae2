# Deliberate test bug (tests/t/50_block_lvs.sh): the D nets of the block's samplers u_tspc0
# and u_tspc1 (dfpt_tspc_1) swapped in a copy of the block's CDL, so that the schematic no
# longer matches the routed layout. The kit LVS and block/lvs_verdict.tcl must fail on it.
#   python3 lvs_swap_tspc_d.py IN.cdl OUT.cdl
# Only the two instance lines change; the D position comes from the .SUBCKT dfpt_tspc_1
# line in the same file.
import sys

src, dst = sys.argv[1:3]
phys = open(src).read().splitlines()
records = []  # [first physical line, last physical line, joined text]
for n, raw in enumerate(phys):
    if raw.startswith("+") and records:
        records[-1][1] = n
        records[-1][2] += " " + raw[1:].strip()
    else:
        records.append([n, n, raw])
ports = None
for _, _, l in records:
    w = l.split()
    if len(w) > 1 and w[0].upper() == ".SUBCKT" and w[1] == "dfpt_tspc_1":
        ports = w[2:]
if not ports or "D" not in ports:
    sys.exit("no .SUBCKT dfpt_tspc_1 line with a D port")
k = 1 + ports.index("D")  # word index of D on an instance line: name, then the ports
inst = {}
for r in records:
    w = r[2].split()
    if w and w[0] in ("Xu_tspc0", "Xu_tspc1") and w[-1] == "dfpt_tspc_1":
        inst[w[0]] = (r, w)
if len(inst) != 2:
    sys.exit("instances Xu_tspc0 and Xu_tspc1 of dfpt_tspc_1 not found")
(r0, w0), (r1, w1) = inst["Xu_tspc0"], inst["Xu_tspc1"]
if w0[k] == w1[k]:
    sys.exit("u_tspc0 and u_tspc1 share their D net: nothing to swap")
w0[k], w1[k] = w1[k], w0[k]
# only the two instance records change (each written on one line)
for r, w in ((r0, w0), (r1, w1)):
    phys[r[0]] = " ".join(w)
    for n in range(r[0] + 1, r[1] + 1):
        phys[n] = None
open(dst, "w").write("\n".join(l for l in phys if l is not None) + "\n")
print("swapped D nets of u_tspc0 and u_tspc1:", w1[k], "<->", w0[k])
