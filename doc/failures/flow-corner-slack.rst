Slack at each corner in the stock flow
======================================

The flow bench was first meant to read the slow and fast slack from the stock finish report
(6_finish.rpt). With CORNERS = slow fast, that report gives the worst path over both corners
for each check (setup at slow, hold at fast in the first run), and no setup figure for the fast
corner or hold figure for the slow one. Taking the worst over both corners for each would print
the same number twice. Asking the final session for ``report_worst_slack -corner slow`` fails
with STA-0562, because this OpenSTA's report has no corner option.

Fix: flow/corner_slack.tcl, hooked in as the flow's own POST_FINAL_REPORT_TCL, writes
``worst_slack -max`` and ``-min`` for each corner to 6_corner_slack.rpt in the same session
and with the same parasitics as the finish report. It changes nothing in the design.
flow/run.py reads that report, and fails unless the worse corner's figure for each check
matches the finish report's worst to within its rounding.
