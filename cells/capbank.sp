* ------------------------------------------------------------------------------
* capbank.sp  integrating capacitors CA and CB, common centroid
* ------------------------------------------------------------------------------

* Each capacitor is 24 units of 37.2 um x 37.2 um (2.08 pF), 49.96 pF in all.
* The units sit in an array of 8 rows by 10 columns with a ring of dummies,
* numbered XU<row><column> from the top left:
*
*   D D D D D D D D D D
*   D A B B A A B B A D
*   D B A A B B A A B D
*   D A B B A A B B A D
*   D B A A B B A A B D
*   D A B B A A B B A D
*   D B A A B B A A B D
*   D D D D D D D D D D
*
* Every row holds four units of each and is symmetric about its centre, so the
* centroids of CA and CB coincide. Top plates (PLUS) face CA and CB, bottom
* plates sit on VSS, and the 32 dummies have both plates on VSS.

.subckt capbank CA CB VSS

* --- CA -----------------------------------------------------------------------
XU202   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU205   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU206   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU209   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU303   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU304   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU307   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU308   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU402   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU405   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU406   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU409   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU503   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU504   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU507   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU508   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU602   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU605   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU606   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU609   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU703   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU704   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU707   CA     VSS    cap_cmim  w=37.2u  l=37.2u
XU708   CA     VSS    cap_cmim  w=37.2u  l=37.2u

* --- CB -----------------------------------------------------------------------
XU203   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU204   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU207   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU208   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU302   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU305   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU306   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU309   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU403   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU404   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU407   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU408   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU502   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU505   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU506   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU509   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU603   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU604   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU607   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU608   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU702   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU705   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU706   CB     VSS    cap_cmim  w=37.2u  l=37.2u
XU709   CB     VSS    cap_cmim  w=37.2u  l=37.2u

* --- dummies ------------------------------------------------------------------
XU101   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU102   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU103   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU104   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU105   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU106   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU107   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU108   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU109   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU110   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU201   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU210   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU301   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU310   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU401   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU410   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU501   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU510   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU601   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU610   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU701   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU710   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU801   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU802   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU803   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU804   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU805   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU806   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU807   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU808   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU809   VSS    VSS    cap_cmim  w=37.2u  l=37.2u
XU810   VSS    VSS    cap_cmim  w=37.2u  l=37.2u

.ends capbank
