# LIMITS
BEGIN {
    low["bias_delay_ns"] = 0;       high["bias_delay_ns"] = 5
    low["clamp_delay_ns"] = 375;    high["clamp_delay_ns"] = 500
    low["ready_delay_ns"] = 1875;   high["ready_delay_ns"] = 2000
    low["gated_sleep_max_v"] = -1;  high["gated_sleep_max_v"] = 0.1
    low["idd_sleep_na"] = 0;        high["idd_sleep_na"] = 1e9
    low["idd_awake_ua"] = 0;        high["idd_awake_ua"] = 1e9
    failed = 0
}

/[Ee]rror|too small/ { print "seq_cells: " $0; failed++ }

$1 == "RESULT" {
    if (NF == 3 && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) value[$2] = $3 + 0
}

/Total analysis time/ { cpu = $NF }

# VERDICT
END {
    for (name in low) {
        if (!(name in value)) {
            print "seq_cells: " name " was not measured"
            failed++
        } else if (value[name] < low[name] || value[name] > high[name]) {
            print "seq_cells: " name " = " value[name] ", outside " low[name] " to " high[name]
            failed++
        }
    }
    if (cpu == "") { print "seq_cells: no analysis time in the log"; failed++ }
    else print "seq_cells: analysis time " cpu " s"
    print (failed ? "seq_cells: FAILED" : "seq_cells: passed")
    exit failed != 0
}
