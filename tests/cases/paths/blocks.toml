[port]

[lead]

[correction]

[block.sw_series.on]
tt_bare = { g_ms = [[101, -100], [-100, 101]], c_ff = [[0, 0], [0, 0]] }
tt_junctions = { g_ms = [[101, -100], [-100, 101]], c_ff = [[0, 0], [0, 0]] }
ss_hot_bare = { g_ms = [[101, -100], [-100, 101]], c_ff = [[0, 0], [0, 0]] }
ss_hot_junctions = { g_ms = [[101, -100], [-100, 101]], c_ff = [[0, 0], [0, 0]] }
ff_cold_bare = { g_ms = [[101, -100], [-100, 101]], c_ff = [[0, 0], [0, 0]] }
ff_cold_junctions = { g_ms = [[101, -100], [-100, 101]], c_ff = [[0, 0], [0, 0]] }

[block.spdt.p0]
tt_bare = { g_ms = [[90.2957, -89.2857, -0.01], [-89.2857, 90.2957, -0.01], [-0.01, -0.01, 1.02]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
tt_junctions = { g_ms = [[90.2957, -89.2857, -0.01], [-89.2857, 90.2957, -0.01], [-0.01, -0.01, 1.02]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ss_hot_bare = { g_ms = [[90.2957, -89.2857, -0.01], [-89.2857, 90.2957, -0.01], [-0.01, -0.01, 1.02]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ss_hot_junctions = { g_ms = [[90.2957, -89.2857, -0.01], [-89.2857, 90.2957, -0.01], [-0.01, -0.01, 1.02]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ff_cold_bare = { g_ms = [[90.2957, -89.2857, -0.01], [-89.2857, 90.2957, -0.01], [-0.01, -0.01, 1.02]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ff_cold_junctions = { g_ms = [[90.2957, -89.2857, -0.01], [-89.2857, 90.2957, -0.01], [-0.01, -0.01, 1.02]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }

[block.spdt.p1]
tt_bare = { g_ms = [[89.5056, -0.01, -88.4956], [-0.01, 1.02, -0.01], [-88.4956, -0.01, 89.5056]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
tt_junctions = { g_ms = [[89.5056, -0.01, -88.4956], [-0.01, 1.02, -0.01], [-88.4956, -0.01, 89.5056]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ss_hot_bare = { g_ms = [[89.5056, -0.01, -88.4956], [-0.01, 1.02, -0.01], [-88.4956, -0.01, 89.5056]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ss_hot_junctions = { g_ms = [[89.5056, -0.01, -88.4956], [-0.01, 1.02, -0.01], [-88.4956, -0.01, 89.5056]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ff_cold_bare = { g_ms = [[89.5056, -0.01, -88.4956], [-0.01, 1.02, -0.01], [-88.4956, -0.01, 89.5056]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }
ff_cold_junctions = { g_ms = [[89.5056, -0.01, -88.4956], [-0.01, 1.02, -0.01], [-88.4956, -0.01, 89.5056]], c_ff = [[0, 0, 0], [0, 0, 0], [0, 0, 0]] }

[block.dpdt.ac]
tt_bare = { g_ms = [[91.1101, -0.01, -90.0901, -0.01], [-0.01, 1.03, -0.01, -0.01], [-90.0901, -0.01, 91.1101, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
tt_junctions = { g_ms = [[91.1101, -0.01, -90.0901, -0.01], [-0.01, 1.03, -0.01, -0.01], [-90.0901, -0.01, 91.1101, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_bare = { g_ms = [[91.1101, -0.01, -90.0901, -0.01], [-0.01, 1.03, -0.01, -0.01], [-90.0901, -0.01, 91.1101, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_junctions = { g_ms = [[91.1101, -0.01, -90.0901, -0.01], [-0.01, 1.03, -0.01, -0.01], [-90.0901, -0.01, 91.1101, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_bare = { g_ms = [[91.1101, -0.01, -90.0901, -0.01], [-0.01, 1.03, -0.01, -0.01], [-90.0901, -0.01, 91.1101, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_junctions = { g_ms = [[91.1101, -0.01, -90.0901, -0.01], [-0.01, 1.03, -0.01, -0.01], [-90.0901, -0.01, 91.1101, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }

[block.dpdt.ad]
tt_bare = { g_ms = [[88.0522, -0.01, -0.01, -87.0322], [-0.01, 1.03, -0.01, -0.01], [-0.01, -0.01, 1.03, -0.01], [-87.0322, -0.01, -0.01, 88.0522]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
tt_junctions = { g_ms = [[88.0522, -0.01, -0.01, -87.0322], [-0.01, 1.03, -0.01, -0.01], [-0.01, -0.01, 1.03, -0.01], [-87.0322, -0.01, -0.01, 88.0522]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_bare = { g_ms = [[88.0522, -0.01, -0.01, -87.0322], [-0.01, 1.03, -0.01, -0.01], [-0.01, -0.01, 1.03, -0.01], [-87.0322, -0.01, -0.01, 88.0522]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_junctions = { g_ms = [[88.0522, -0.01, -0.01, -87.0322], [-0.01, 1.03, -0.01, -0.01], [-0.01, -0.01, 1.03, -0.01], [-87.0322, -0.01, -0.01, 88.0522]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_bare = { g_ms = [[88.0522, -0.01, -0.01, -87.0322], [-0.01, 1.03, -0.01, -0.01], [-0.01, -0.01, 1.03, -0.01], [-87.0322, -0.01, -0.01, 88.0522]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_junctions = { g_ms = [[88.0522, -0.01, -0.01, -87.0322], [-0.01, 1.03, -0.01, -0.01], [-0.01, -0.01, 1.03, -0.01], [-87.0322, -0.01, -0.01, 88.0522]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }

[block.dpdt.bc]
tt_bare = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 88.7393, -87.7193, -0.01], [-0.01, -87.7193, 88.7393, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
tt_junctions = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 88.7393, -87.7193, -0.01], [-0.01, -87.7193, 88.7393, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_bare = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 88.7393, -87.7193, -0.01], [-0.01, -87.7193, 88.7393, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_junctions = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 88.7393, -87.7193, -0.01], [-0.01, -87.7193, 88.7393, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_bare = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 88.7393, -87.7193, -0.01], [-0.01, -87.7193, 88.7393, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_junctions = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 88.7393, -87.7193, -0.01], [-0.01, -87.7193, 88.7393, -0.01], [-0.01, -0.01, -0.01, 1.03]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }

[block.dpdt.bd]
tt_bare = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 91.9291, -0.01, -90.9091], [-0.01, -0.01, 1.03, -0.01], [-0.01, -90.9091, -0.01, 91.9291]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
tt_junctions = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 91.9291, -0.01, -90.9091], [-0.01, -0.01, 1.03, -0.01], [-0.01, -90.9091, -0.01, 91.9291]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_bare = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 91.9291, -0.01, -90.9091], [-0.01, -0.01, 1.03, -0.01], [-0.01, -90.9091, -0.01, 91.9291]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ss_hot_junctions = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 91.9291, -0.01, -90.9091], [-0.01, -0.01, 1.03, -0.01], [-0.01, -90.9091, -0.01, 91.9291]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_bare = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 91.9291, -0.01, -90.9091], [-0.01, -0.01, 1.03, -0.01], [-0.01, -90.9091, -0.01, 91.9291]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
ff_cold_junctions = { g_ms = [[1.03, -0.01, -0.01, -0.01], [-0.01, 91.9291, -0.01, -90.9091], [-0.01, -0.01, 1.03, -0.01], [-0.01, -90.9091, -0.01, 91.9291]], c_ff = [[0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0]] }
