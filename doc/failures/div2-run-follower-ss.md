# div2_cml: run switches starved at ss

The retimed release drives div2_core's run switches through one NMOS source follower from runp, because runp at CML levels never falls far enough to turn an NMOS switch off. The follower was first biased at four mirror units (0.2 mA). With its source near 0.5 V it carries body effect, and at ss (1.14 V, 105 °C) its gate-source voltage was 0.64 V, so runl rose to only 0.50 V after the release. The 40 µm run switches then passed too little current, mp and mn both stayed within 0.06 V of 1.06 V, and div2_core never toggled. The realign_phases bench at ss found no fb edge after the release at any clock delay (`signoff sim` on commit a751925).

The follower now runs at one mirror unit (50 µA), close to its threshold, and runl reaches 0.62 V at ss and 0.68 V at tt, with 0.14 and 0.19 V while runp is low. The run switches were widened to 60 µm for the lower gate voltage. The fall of runl into reset is slow at 50 µA, which costs nothing because only the release is timed.
