# Curves refused under the C locale

A clean clone run with an empty environment failed the unit test of the curves: gnuplot printed "iconv failed to convert degree sign" for the UTF-8 plot scripts, and the plot step treats anything that gnuplot prints as a failure. The shell had no LANG or LC_ALL, so gnuplot ran under the C locale.

gnuplot now always runs under LC_ALL=C.UTF-8, which glibc provides on every machine, whatever the caller's locale.

Found in a run of .ci/run on a clean clone with an empty environment, unit tests.
