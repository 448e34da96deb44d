Crossed corners (issue 5)
=========================

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow, beyond the three locked corners (tt 1.80 V 27 °C; ss 1.71 V 125 °C, res and cap high;
ff 1.89 V −40 °C, res and cap low): slow and cold (ss, −40 °C), fast and hot at low supply (ff,
125 °C, 1.71 V), and passives against transistors (sf and fs, and ss transistors with low
passives, ff transistors with high passives). Each section names the bench, the corners run, what
failed, and what was mended; a case that was mended stays as a row of its bench or is listed on
signoff/pending. The locked corners are unchanged.

