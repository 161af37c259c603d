VERSION 5.7 ;
MACRO glimmet_tc__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.380 ;
END glimmet_tc__inv_1
END LIBRARY
