.subckt flash vinp vinn f0i f1i f2i f0q f1q f2q p1e p1eb p2e p2eb c1 c1b c2 c2b l1 l2 sh shb shob pd vbn vcm t50 t70 avdd dvdd vss

* comparators at -vref/2, 0 and +vref/2; i tracked in p2, decided in p1
xlat lat l1 l2 dvdd vss sg13g2_or2_2
xstrobe clock lat pd dvdd vss strobe n=3
xc0 vinp vinn t50 t70 p2e p2eb p1e p1eb c1 c1b c2 c2b clock sh shb shob pd vbn o0 n0 avdd dvdd vss comparator
xc1 vinp vinn vcm vcm p2e p2eb p1e p1eb c1 c1b c2 c2b clock sh shb shob pd vbn o1 n1 avdd dvdd vss comparator
xc2 vinp vinn t70 t50 p2e p2eb p1e p1eb c1 c1b c2 c2b clock sh shb shob pd vbn o2 n2 avdd dvdd vss comparator

* held decisions, one latch a channel and comparator
xli0 f0i n0 p1e p1eb dvdd vss hold
xli1 f1i n1 p1e p1eb dvdd vss hold
xli2 f2i n2 p1e p1eb dvdd vss hold
xlq0 f0q n0 p2e p2eb dvdd vss hold
xlq1 f1q n1 p2e p2eb dvdd vss hold
xlq2 f2q n2 p2e p2eb dvdd vss hold
.ends flash
