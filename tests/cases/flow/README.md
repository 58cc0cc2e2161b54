# Flow report cases

These files are the inputs of tests/test_flow.py, which reads them with sentank/flow.py.

| file | what it is |
|---|---|
| slow.rpt, fast.rpt | the reports that flow/sta.tcl writes under build/flow/sta/ when flow/run.sh times the routed logic at each corner, cut after their first path |
| route.log | the detailed-route lines of the stock flow's log 5_2_route.log from the same run |
| route_drc.rpt | two violations in the format of the stock flow's 5_route_drc.rpt, a case with violations; no record names the run that wrote it |

The first three came in with the flow at commit d806e17. A rerun of `sh flow/run.sh` at commit 2030003 printed the same worst slacks (slow 9.0795 and 0.2900 ns, fast 9.6145 and 0.1228 ns) and the same violation counts in each routing iteration (25, 12, 9 and 0), and its 5_route_drc.rpt was empty.
