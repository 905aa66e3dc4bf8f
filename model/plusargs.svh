// ============================================================================
// plusargs.svh  plusarg readers of the model's testbenches
// ============================================================================

// Included inside a testbench module, whose name prefixes every message.

function automatic bit given(input string name);
    return $test$plusargs({name, "="}) != 0;
endfunction

// The sentinel after the value makes trailing characters ("1.2x") show up
// as a second word, which a bare %f would silently drop.
function automatic real real_arg(input string name);
    string text, rest;
    real   value;
    void'($value$plusargs({name, "=%s"}, text));
    rest = "";
    if ($sscanf({text, " ;"}, "%f %s", value, rest) != 2 || rest != ";")
        $fatal(1, "%m: +%s=%s is not a number", name, text);
    return value;
endfunction

function automatic int integer_arg(input string name);
    real value;
    value = real_arg(name);
    if (value != $floor(value) || value < -1e9 || value > 1e9)
        $fatal(1, "%m: +%s=%g is not an integer", name, value);
    return int'(value);
endfunction
