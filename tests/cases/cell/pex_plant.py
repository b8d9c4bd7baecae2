# Planted copies of an extracted netlist (a .pex.spice as Magic writes it) and of a capacitance
# estimate (signoff/pex_estimate.py's output), for tests/t/10_cell_pex.sh. Test code, not
# product code: it reads values only in Magic's form ("0.52459f" or "0") and stops on any
# other, so that a plant never rests on the parser it is testing.
# Usage: python3 pex_plant.py MODE IN OUT [ARGS]
#   nocap                 every capacitor line of the netlist removed
#   scale K [NET]         every capacitor value times K (only those on NET, if given)
#   garble                the first non-zero capacitor value written with a comma for the point
#   novalue               the first capacitor line without its value
#   rename OLD NEW        node OLD renamed NEW on every line
#   est_scale NET TARGET  the estimate's CAP lines on NET scaled so that NET sums to TARGET fF
#   est_garble            the estimate's first CAP value written with a comma for the point
#   est_noend             the estimate without its END line
import re
import sys


def die(msg):
    sys.stderr.write("pex_plant: %s\n" % msg)
    sys.exit(1)


def magic_ff(tok):
    if tok == "0":
        return 0.0
    m = re.match(r"^(\d*\.?\d+)f$", tok)
    if not m:
        die("value '%s' is not in Magic's form" % tok)
    return float(m.group(1))


def main():
    if len(sys.argv) < 4:
        die("usage: pex_plant.py MODE IN OUT [ARGS]")
    mode, src, dst, args = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    lines = open(src).read().split("\n")
    out, done = [], 0
    est_net_sum = 0.0
    if mode == "est_scale":
        for l in lines:
            w = l.split()
            if w[:1] == ["CAP"] and args[0] in w[1:3]:
                est_net_sum += float(w[3])
        if est_net_sum <= 0:
            die("no CAP line on %s" % args[0])
    for l in lines:
        w = l.split()
        cap = bool(w) and w[0][0] in "Cc" and len(w) >= 4
        if mode == "nocap" and cap:
            done += 1
            continue
        if mode == "scale" and cap and (len(args) == 1 or args[1] in w[1:3]):
            v = magic_ff(w[3]) * float(args[0])
            l = " ".join(w[:3] + ["%.6gf" % v] + w[4:])
            done += 1
        elif mode == "garble" and cap and not done and w[3] != "0":
            l = " ".join(w[:3] + [w[3].replace(".", ",")] + w[4:])
            done += 1
        elif mode == "novalue" and cap and not done:
            l = " ".join(w[:3])
            done += 1
        elif mode == "rename" and w:
            n = " ".join(args[1] if t == args[0] else t for t in w)
            if n != " ".join(w):
                l, done = n, done + 1
        elif mode == "est_scale" and w[:1] == ["CAP"] and args[0] in w[1:3]:
            l = "CAP %s %s %.6f %s %s" % (w[1], w[2], float(w[3]) * float(args[1]) / est_net_sum, w[4], w[5])
            done += 1
        elif mode == "est_garble" and w[:1] == ["CAP"] and not done:
            l = " ".join(w[:3] + [w[3].replace(".", ",")] + w[4:])
            done += 1
        elif mode == "est_noend" and w == ["END"]:
            done += 1
            continue
        out.append(l)
    if not done:
        die("%s: nothing planted in %s" % (mode, src))
    open(dst, "w").write("\n".join(out))
    print("%s: %d line(s) changed" % (mode, done))


if __name__ == "__main__":
    main()
