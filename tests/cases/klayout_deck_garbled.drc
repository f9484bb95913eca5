# Excerpt in the form of the kit's KLayout deck with garbled rules, for tests/test_rules.py
licon_peri = licon.not(areaid_ce)
licon_peri.space(0.17, euclidian).output("licon.2", "licon.2 : 0.17um")
licon_peri.space(0.19, euclidian).output("licon.2", "licon.2 again : 0.19um")
licon.width(0.19, euclidian).output("licon.3", "licon.3 : 0.19um")
licon.width(0.17, euclidian).output("licon.3", "licon.3 again : 0.17um")
li.space(0.1 7, euclidian).output("li.3", "li.3 : 0.17um")
mcon.space(mcon_space, euclidian).output("ct.2", "ct.2 : 0.19um")
mcon.not(li).output("ct.4", "ct.4 : mcon should be covered by li")
m1.with_area(0.083).output("m1.6", "m1.6 : 0.083um2")
m2.without_area(0..0.0676).output("m2.6", "m2.6 : 0.0676um2")
m3.with_area(0.1..0.24).output("m3.6", "m3.6 : 0.24um2")
m4.with_area(0..nil).output("m4.4a", "m4.4a : 0.24um2")
# The unclosed call stays last, because it takes in every line after it
m1.space(0.14, euclidian.output("m1.2", "m1.2 : 0.14um")
