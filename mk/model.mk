OPENVAF ?= openvaf

.PHONY: model
model: build/model/issel.osdi

build/model/issel.osdi: model/issel.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# records of the model, with its parameters from the model bench at typical
MODEL_CARD := build/model_records/bench/spec/model/tt/model_card.spice

.PHONY: model-card model-thd model-spectrum
model-card: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model_records/bench

model-thd: model-card
	$(PYTHON) -m model.records thd $(MODEL_CARD) --out build/model_records --plot doc/thd_model.png

model-spectrum: model-card
	$(PYTHON) -m model.records spectrum $(MODEL_CARD) --out build/model_records --plot doc/spectrum_model.png
