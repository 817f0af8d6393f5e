library ("case_open") {
    delay_model : "table_lookup";
    cell ("case__buf_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
}
