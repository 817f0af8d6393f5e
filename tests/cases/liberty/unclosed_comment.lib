library ("case_comment") {
    delay_model : "table_lookup";
    /* this comment
       is never closed
    time_unit : "1ns";
}
