.subckt drvcell mp mn pp pn en_m en_p vb pad dum vss size=4
nmp dum mp srcm vss nmos_lvt l=20n nfin={12*size}   $ lvt, slvt leaks 2 % with a 0.3 v gate swing; 12 times the bias replica per size
nmn pad mn srcm vss nmos_lvt l=20n nfin={12*size}   $ as nmp
npp pad pp srcp vss nmos_lvt l=20n nfin={12*size}   $ same as the main pair
npn dum pn srcp vss nmos_lvt l=20n nfin={12*size}   $ same as the main pair
nenm srcm en_m tail vss nmos_slvt l=20n nfin={24*size}   $ about 35 mv drop at full current, 12 times the bias replica per size
nenp srcp en_p tail vss nmos_slvt l=20n nfin={24*size}   $ same as the main switch
ntail tail vb vss vss nmos_slvt l=20n nfin={12*size}   $ 12 times the bias replica tail per size, 125 ua per size
cwsrcm srcm vss {cwire}
cwsrcp srcp vss {cwire}
cwtail tail vss {cwire}
.ends drvcell
