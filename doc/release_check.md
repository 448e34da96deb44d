# Release check

`signoff run --release` on each configuration in signoff/, run once, in the fresh clone at commit
a1cc0af right after its CI (`bash .ci/run`, empty HOME: green, 24.3 minutes, rx SIGNOFF OPEN,
dco_core SIGNOFF PASS). The two commands, with the clone's build/venv first on PATH:

    signoff run signoff/rx.toml --release
    signoff run signoff/dco_core.toml --release -j 2

Results: dco_core SIGNOFF PASS (exit 0, 3.4 minutes); rx SIGNOFF FAIL (exit 1, 25.2 minutes, 119
CPU minutes). rx fails on its two open rows, cold_lock and flow_setup_slack, both measured, printed
with their best figures in signoff/pending and out of reach after three recorded attempts each. The
locked limits file (signoff/rx.limits.toml, an equal copy of the lock) gives neither row an
out_of_reach entry, and a locked file is never edited here: no release of rx can pass until both
rows are met. `lock` reads N/A in a clone with no lock beside it; `signoff lock` in the working
tree gives LOCK PASS (2 of 2 locked files equal).

The summary lines as signoff printed them, each cut at 160 characters here (its row notes and the
lock's path left out; the whole reasons are in signoff/pending):

## signoff/rx.toml --release
    N/A   lock         there is no [lock], so nothing was compared
    N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: analog receiver blocks with no Liberty view; the specification rows judge their bench
    N/A   logic        no Liberty is given, and [[spec]] rows judge the model: analog receiver blocks with no Liberty view; the specification rows judge their bench
    N/A   reference    no Liberty is given, and [[spec]] rows judge the model: analog receiver blocks with no Liberty view; the specification rows judge their bench
    N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: analog receiver blocks with no Liberty view; the specification rows judge their bench
    N/A   rebuilt      no [[rebuilt]] view is listed
    FAIL  spec         27 of 29 items passed, 1274 s
            fail cold_lock: 73.6896 us (at most 60) at ff; 3 values from 33.801 to 73.69, 2 outside [open: worst case 73.7 us at ff and 60.4 us at ss against 60 (tt
            fail flow_setup_slack: -51.188 ns (at least 0) at tt [open: -51.19 ns at ss_100C_1v60 and -11.34 ns at ff_n40C_1v95 (routed, 5 % derate; CI at 25923a7: 
    N/A   goals        no [[goal]] has a bound
    PASS  faults       3 of 3 items passed, 237 s
    SIGNOFF FAIL rx (not signed off): 1 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

## signoff/dco_core.toml --release
    N/A   lef          no block is handed over with a LEF
    N/A   rebuilt      no [[rebuilt]] view is listed
    N/A   lock         there is no [lock], so nothing was compared
    PASS  pex          1 of 1 items passed, 3 s
    PASS  lvs          1 of 1 items passed, 3 s
    PASS  drc          1 of 1 items passed, 18 s
    PASS  spec         2 of 2 items passed, 200 s
    N/A   goals        no [[goal]] has a bound
    PASS  faults       1 of 1 items passed, 4 s
    figures: dco_core.area_um2=1896
    SIGNOFF PASS dco_core: 5 passed; not applicable: lock, lef, rebuilt, goals
