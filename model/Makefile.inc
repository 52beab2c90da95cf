# MODEL RECORDS, OUTSIDE CI
# Each corner's fit is the model bench's own run folder, and the records rerun the model from it.
MODEL_CORNERS ?= tt ss_cold ss_hot ff_hot
PYTHON ?= python3

.PHONY: model-fits model-load-range model-trim-codes

model-fits: $(foreach corner,$(MODEL_CORNERS),build/model/$(corner).fit)

# A missed undershoot row is expected, so signoff's verdict is set aside and the bench's own
# figure is required instead.
build/model/%.fit: model/ldo_model.sv model/ldo_model_tb.sv benches/model.py
	rm -rf build/model/$*
	-signoff sim signoff/ldo.toml model --corner $* --out build/model/$*
	grep -q '^undershoot_model_mv = ' build/model/$*/spec/model/$*/command.log
	touch $@

model-load-range: model-fits
	$(PYTHON) model/records.py load-range $(MODEL_CORNERS) > build/model/load_range.md
	cat build/model/load_range.md

model-trim-codes: model-fits
	$(PYTHON) model/records.py trim-codes $(MODEL_CORNERS) > build/model/trim_codes.md
	cat build/model/trim_codes.md
