# Control-script vectors across analyses

Two first versions of the benches of this work stopped on ngspice errors at
tt before printing any figure.

The ac bench read the loaded run with `v(out)[0]`. A one-point ac analysis
(`ac lin 1 10k 10k`) makes every vector a scalar, and ngspice refuses to index
a scalar ("indexing a scalar (out)"), so the run was void. The bench now reads
the loaded run without an index and keeps the index only on the open run's
sweep, which it names through its plot (`{$open_run}.v(out)[0]`).

The thd bench computed the end time of each transient with `let` after the
small-signal run, and checked the transient's last point against it. The
vector belonged to the ac plot, which is no longer current once the transient
has run ("vector t_stop is not available"). The end time now goes into a
string variable (`set t_stop = "$&t_stop"`), which outlives every plot, as the
bench's drive amplitude already did.
