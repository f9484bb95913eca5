# Excerpt in the form of the kit's KLayout deck, for tests/test_rules.py
licon = polygons(66, 44)
li = polygons(67, 20)
m4 = polygons(71, 20)
licon_peri = licon.not(areaid_ce)

licon_peri.space(0.17, euclidian).output("licon.2", "licon.2: min. licon spacing in periphery : 0.17um")
licon.width(0.17, euclidian).output("licon.3", "licon.3: min. licon width : 0.17um")
# licon.width(0.25, euclidian).output("licon.3", "an old value, commented out")
if SRAM_EXCLUDE
  nsdm.outside(areaid_ce).width(0.38, euclidian).output("nsdm.2", "nsdm.2 : min. nsdm width : 0.38um")
else
  nsdm.outside(areaid_ce).width(0.38, euclidian).output("nsdm.2", "nsdm.2 : min. nsdm width : 0.38um")
end
li_short = li.enclosing(licon_peri, 0.08, projection).second_edges
corners = li_short.width(angle_limit(100.0), 1.dbu)
li_flagged = licon_peri.interacting(corners.polygons(1.dbu))
li_flagged.output("li.5", "li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um")
li_short = li.enclosing(licon_peri, 0.5, projection).second_edges
mcon.drc(width < 0.17).output("ct.1_a", "ct.1_a : minimum width of mcon : 0.17um")
m1.edges.enclosing(via.drc(width == 0.15), 0.055,
  euclidian).output("via.4a", "via.4a : min. m1 enclosure of 0.15um via : 0.055um")
(big_m4.separation(m4, 0.4, euclidian) + big_m4.space(0.4, euclidian)).output("m4.5ab", "m4.5ab : 0.4um")
licon.interacting(poly).and(licon.interacting(difftap)).output("licon.5", "licon.5 : no value")
m2 = polygons(69, 20)
m2.with_area(0..0.0676).output("m2.6", "m2.6 : min. m2 area : 0.0676um2")
li.with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um2")
