* Rising crossings of R0 through VDD/2 between from and to

* Each crossing is placed by linear interpolation between the two time
* points around it. The deck reads edges, first, final and span, and the
* other vectors here are scratch.
let level = v(xdut.R0) - v(vdd) / 2
let points = length(level)
let last = points - 1
let beforelast = points - 2
let below = level[0,$&beforelast]
let above = level[1,$&last]
let early = time[0,$&beforelast]
let late = time[1,$&last]
let slope = above - below + (above eq below)
let crossing = early + (late - early) * (0 - below) / slope
let up = (below lt 0) * (above ge 0) * (crossing ge from) * (crossing le to)
let edges = floor(mean(up) * length(up) + 0.5)
let first = vecmin(up * crossing + (1 - up) * 1)
let final = vecmax(up * crossing - (1 - up) * 1)
let span = abs((edges ge 2) * (final - first))
