// Host requests and random words of the controller's testbenches; the including bench declares seed and
// next_cycle

    function automatic integer pick(input integer count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic logic [15:0] random_word();
        return $random(seed);
    endfunction

    // about one bit in eight set
    function automatic logic [15:0] sparse_word();
        return random_word() & random_word() & random_word();
    endfunction

    task automatic request(input logic write, input logic [3:0] row, input logic [15:0] data,
                           input logic [15:0] data_mask);
        req  = 1'b1;
        op   = write;
        addr = row;
        key  = data;
        mask = data_mask;
        next_cycle();
        req  = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] row, input logic [15:0] data, input logic [15:0] data_mask);
        request(1'b1, row, data, data_mask);
    endtask

    task automatic search(input logic [15:0] search_key, input logic [15:0] search_mask);
        request(1'b0, pick(16), search_key, search_mask);
    endtask

    task automatic idle(input integer cycles);
        req = 1'b0;
        repeat (cycles) next_cycle();
    endtask

    task automatic random_request();
        req  = 1'b1;
        op   = pick(2);
        addr = pick(16);
        key  = random_word();
        mask = sparse_word();
    endtask
