/* Header of a kit Liberty file, cut short after its nominal conditions; input of tests/test_flow.py */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
}
