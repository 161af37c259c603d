library ("glimmet_sc7t__ss_100C_1v60") {
    cell ("glimmet_tc__inv_1") {
        area : 3.2844;
    }
}
