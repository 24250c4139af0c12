// Shared check macro: every testbench prints one PASS or FAIL line a check and DONE at the end.
`define CHECK(cond, name) \
    if (cond) $display("PASS: %s", name); \
    else $display("FAIL: %s", name);
