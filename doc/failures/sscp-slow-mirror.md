# sscp: slow mirrors spread each pump pulse over two reference periods

Long mirror devices (PMOS l = 1 um, NMOS l = 4 um) gave the down path a time constant of about 4 ns, so the charge read in the third reference cycle of the pdcp_linear transient was 6 % short of the settled value at tt, and the loop would have seen several nanoseconds of extra delay. The mirrors were shortened (PMOS l = 0.5 um, NMOS l = 1 um with cascodes for output resistance). The output now rises with about 1 ns time constant, and the bench reads the charge in the fourth cycle.
