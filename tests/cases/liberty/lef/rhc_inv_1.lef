# rhc_inv_1: made-up LEF for the Liberty and Verilog tests (size and supply pins only)
VERSION 5.7 ;
MACRO rhc_inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SITE rhc_site ;
  PIN VGND
    USE GROUND ;
  END VGND
  PIN VNB
    USE GROUND ;
  END VNB
  PIN VPB
    USE POWER ;
  END VPB
  PIN VPWR
    USE POWER ;
  END VPWR
END rhc_inv_1
END LIBRARY
