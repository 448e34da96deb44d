# After global routing: the antenna repair, with 50 % of margin on each ratio (the stock repair
# before it is not run, flow/config.mk). The global route's wires are estimates: in the first runs
# the detailed router's wires broke the rule on two or three nets after the stock repair (also after
# a second repair with 20 % of margin here), and their repair after detailed routing cost a second
# pin access and routing pass (2 minutes).
repair_antennas -ratio_margin 50 -iterations 5
check_placement -verbose
