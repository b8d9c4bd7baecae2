# Verdict of one kit KLayout LVS run (check C3 of the DITAP specification, section 10:
# match). run_lvs.py exits 0 on a mismatch too, so the verdict is read from its log and
# its extracted netlist. PASS only when the log says "Congratulations! Netlists match.",
# does not say "Netlists don't match", and the extracted top subcircuit carries exactly the
# pins of the reference .SUBCKT line, by name: a pin label lost in the layout is a FAIL, and
# so is a pin the reference does not have (an inner node's name on the pin text layer).
# Usage: python3 lvs_verdict.py <run dir> <top cell> <reference netlist>; exit 0 on PASS.
import re
import sys


def subckt_pins(path, top):
    pins = None
    cont = False
    with open(path) as f:
        for line in f:
            if cont:
                if line.startswith("+"):
                    pins += line[1:].split()
                    continue
                break
            m = re.match(r"\s*\.subckt\s+(\S+)(.*)", line, re.I)
            if m and m.group(1).lower() == top.lower():
                pins = m.group(2).split()
                cont = True
    if pins is None:
        return None
    return [p for p in pins if "=" not in p]


def verdict(run, top, ref):
    try:
        log = open("%s/%s.log" % (run, top)).read()
    except OSError as e:
        return False, "no LVS log: %s" % e
    match = "Congratulations! Netlists match." in log
    nomatch = "Netlists don't match" in log
    if nomatch:
        return False, "netlists don't match"
    if not match:
        return False, "no verdict line in the LVS log (run did not finish)"
    try:
        ext = subckt_pins("%s/%s_extracted.cir" % (run, top), top)
        refp = subckt_pins(ref, top)
    except OSError as e:
        return False, "netlist unreadable: %s" % e
    if refp is None:
        return False, "no .SUBCKT %s in the reference netlist" % top
    if ext is None:
        return False, "no .SUBCKT %s in the extracted netlist" % top
    missing = sorted(set(p.upper() for p in refp) - set(p.upper() for p in ext))
    if missing:
        return False, "pins not found in the layout: %s" % " ".join(missing)
    extra = sorted(set(p.upper() for p in ext) - set(p.upper() for p in refp))
    if extra:
        return False, "pins in the layout that the reference does not have: %s" % " ".join(extra)
    return True, "netlists match, %d pins" % len(refp)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("LVS FAIL usage: lvs_verdict.py <run dir> <top> <reference netlist>")
        sys.exit(2)
    ok, msg = verdict(*sys.argv[1:])
    print("LVS %s %s: %s" % ("PASS" if ok else "FAIL", sys.argv[2], msg))
    sys.exit(0 if ok else 1)
