#!/usr/bin/env python3
"""Print the address and command source lines of benches/rowdec.sp, which were pasted into that deck."""

# cycle list: (rd, wr, addr)
cycles = [(0,0,0)]
cycles += [(1,0,a) for a in range(16)]
cycles += [(0,1,15-a) for a in range(16)]
cycles += [(1,0,15), (0,0,0)]
def pwl(values):
    pts = ["0 0"]
    cur = 0
    for n in range(1, len(cycles)):
        v = values[n]
        if v != cur:
            t = 2 + 10*(n-1)
            pts.append(f"{t+0.15:.2f}n {'{vdd}' if cur else '0'} {t+0.25:.2f}n {'{vdd}' if v else '0'}")
            cur = v
    return " ".join(pts)
sigs = {}
for b in range(4):
    sigs[f"ra{b}"] = [ (c[2]>>b)&1 for c in cycles]
sigs["rd"] = [c[0] for c in cycles]
sigs["wr"] = [c[1] for c in cycles]
for k,v in sigs.items():
    s = pwl(v)
    # wrap
    words = s.split(" ")
    lines=[]; line=f"v{k}_d {k}_d_in 0 pwl("
    for i in range(0,len(words),2):
        w = words[i]+" "+words[i+1]
        if len(line)+len(w) > 100:
            lines.append(line); line = "+ "
        line += ("" if line.endswith("(") or line=="+ " else " ") + w
    lines.append(line+")")
    print("\n".join(lines))
print("read rows:", " ".join(str(c[2] if c[0] else 16) for c in cycles))
print("write rows:", " ".join(str(c[2] if c[1] else 16) for c in cycles))
print(len(cycles))
