# Flow slack read in seconds

## Seen

The first complete run of `bash flow/run.sh` (by hand, into build/flow) routed the sequencer and printed
setup_slack_ns = 0.0000 and hold_slack_ns = 0.0000 at both flow corners. Both figures would have met their rows
(at least 0 ns), although the timing reports of the same sessions showed 5.590 ns of setup slack at the slow corner
and 0.153 ns of hold slack at the fast corner.

## Cause

sta::worst_slack_cmd returns the slack in seconds (5.59e-9), and the figure script rounded that to four decimals
as if it were in nanoseconds.

## Fix

flow/report.tcl converts the slack with sta::time_sta_ui, which gives it in the library's time unit (ns). The
next run printed 5.5901 ns and 0.1528 ns, equal to the path reports.
