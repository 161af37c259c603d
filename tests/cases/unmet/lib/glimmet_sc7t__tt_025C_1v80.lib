library ("glimmet_sc7t__tt_025C_1v80") {
    cell ("glimmet_tc__inv_1") {
        area : 3.2844;
    }
}
