* stress generator case: harness
VDDM vddm 0 1.8
XDUT vddm 0 in satlo
