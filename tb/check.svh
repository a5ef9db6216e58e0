// Pass and fail counting shared by the self-checking testbenches.
int passed = 0;
int failed = 0;

task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
        failed++;
        $display("FAIL %s", what);
    end
endtask

task automatic finish_report;
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
endtask
