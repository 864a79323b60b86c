MACRO rep_case
    CLASS CORE ;
    SIZE 0.92 BY 5.44 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
    END Y
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
    END VPWR
END rep_case
