// Self-checking testbench tally, included inside each testbench module
int passed = 0, failed = 0;

task automatic check(input bit condition, input string what);
    if (condition) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL %s", what);
    end
endtask
