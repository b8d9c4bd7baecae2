# Test helper (not product code): replace the K-th number on line L of a Liberty copy by
# NEW, after checking that it equals OLD (as libflat.awk read it). Exit 3 if not found.
#   awk -v L=line -v K=k -v OLD=value -v NEW=text -f plant.awk in > out
function isname(c) { return c ~ /[A-Za-z_]/ }
{
  if (NR != L) { print; next }
  s = $0; out = ""; n = 0; done = 0
  # the next number: mawk's match() with a leading optional sign can skip to a later match
  # (mawk 1.3.4 found "+06" first in "4.04898e+06"), so find the first digit, step back over
  # a "." and a sign, and take the number from there with an anchored pattern
  while ((i = match(s, /[0-9]/)) > 0) {
    st = i
    if (st > 1 && substr(s, st - 1, 1) == ".") st--
    if (st > 1 && substr(s, st - 1, 1) ~ /[-+]/) st--
    match(substr(s, st), /^[-+]?[0-9]*\.?[0-9]*([eE][-+]?[0-9]+)?/); ln = RLENGTH
    pre = substr(s, 1, st - 1); tok = substr(s, st, ln)
    RSTART = st; RLENGTH = ln
    prevc = (length(out pre) > 0) ? substr(out pre, length(out pre), 1) : ""
    if (isname(prevc) || prevc ~ /[0-9.]/) { out = out pre tok; s = substr(s, RSTART + RLENGTH); continue }
    n++
    if (n == K && !done) {
      if (tok + 0 != OLD + 0) { print "plant.awk: line " L " number " K " is " tok ", not " OLD > "/dev/stderr"; exit 3 }
      tok = NEW; done = 1
    }
    out = out pre tok; s = substr(s, RSTART + RLENGTH)
  }
  print out s
  if (!done) found_missing = 1
}
END {
  if (found_missing || NR < L) { print "plant.awk: no number " K " on line " L > "/dev/stderr"; exit 3 }
}
