* ----------------------------------------------------------------------
* coupling_network.inc  upstream coupling network of the chopped benches
* ----------------------------------------------------------------------

* The electrode is AC-coupled through ccouple and biased to ref through
* rbias, the largest bias resistance that the datasheet allows. The
* channel draws up to 41 pA at code 32 (fs, 1.62 V, 70 C), 2 C f times its
* untrimmed offset and the switches' junction leakage, and the offset
* that makes across rbias must stay within 50 uV.
.param rbias   = 1meg
.param corner  = 0.5
.param ccouple = {1 / (2 * 3.14159265 * corner * rbias)}
