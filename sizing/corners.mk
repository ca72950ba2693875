# One sizing deck at the three sign-off corners, each in its own folder with the kit's .spiceinit
# and its corner header as corner.sp; prints each corner's "name = value" lines.
# $(call sizing_corners,DECK,CELLS,RUN)
define sizing_corners
@for corner in tt slow_cold fast_hot; do \
    mkdir -p $(3)/$$corner; \
    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(patsubst %,cells/%.spice,$(2)) sizing/$(1).sp $(3)/$$corner/; \
    cp sizing/corner_$$corner.sp $(3)/$$corner/corner.sp; \
    ( cd $(3)/$$corner && PDK=ihp-sg13g2 ngspice -b $(1).sp > $(1).log 2>&1 ) || { tail -n 20 $(3)/$$corner/$(1).log; exit 1; }; \
    echo "$$corner"; grep '^[a-z_]* = ' $(3)/$$corner/$(1).log || exit 1; \
done
endef
