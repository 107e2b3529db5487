library (otter_guard) {
    cell (otter_guard_buffer) {
        area : 1000;
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "A";
        }
    }
    cell (otter_guard_low) {
        area : 1000;
        pin (Y) {
            direction : output;
            function : "0";
        }
    }
    cell (otter_guard_high) {
        area : 1000;
        pin (Y) {
            direction : output;
            function : "1";
        }
    }
}
