#include "cellgen/cpsat.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <unistd.h>

namespace cellgen {

// MODEL

BoolModel::BoolModel() {
  variables_ = 1;  // variable 0 is the constant false
  domains_.push_back({0, 0});
}

Lit BoolModel::variable() { return integer(0, 1); }

Lit BoolModel::integer(int64_t lo, int64_t hi) {
  if (lo > hi) throw std::logic_error("an empty domain");
  if (phase_ == Phase::Full && placement_variables_ < 0) placement_variables_ = variables_;
  domains_.push_back({lo, hi});
  return Lit{variables_++};
}

void BoolModel::linear(const std::vector<Term>& terms, int64_t lo, int64_t hi) {
  Constraint constraint{Kind::Linear, phase_, {}, {}, lo, hi};
  for (const Term& term : terms) {
    if (term.coefficient == 0 || term.term == never()) continue;
    if (term.term.code >= 0) {
      constraint.literals.push_back(term.term);
      constraint.coefficients.push_back(term.coefficient);
      continue;
    }
    // c * (1 - x) moves c into the bounds
    constraint.literals.push_back(!term.term);
    constraint.coefficients.push_back(-term.coefficient);
    constraint.lo -= term.coefficient;
    constraint.hi -= term.coefficient;
  }
  constraints_.push_back(constraint);
}

void BoolModel::clause(std::vector<Lit> literals) {
  std::vector<Lit> kept;
  for (Lit literal : literals) {
    if (literal == always()) return;
    if (literal != never()) kept.push_back(literal);
  }
  constraints_.push_back({Kind::Clause, phase_, kept});
}

void BoolModel::at_most_one(const std::vector<Lit>& literals) {
  std::vector<Lit> kept;
  for (Lit literal : literals)
    if (literal != never()) kept.push_back(literal);
  if (kept.size() > 1) constraints_.push_back({Kind::AtMostOne, phase_, kept});
}

void BoolModel::exactly_one(const std::vector<Lit>& literals) {
  constraints_.push_back({Kind::ExactlyOne, phase_, literals});
}

Lit BoolModel::any_of(const std::vector<Lit>& literals) {
  if (literals.empty()) return never();
  if (literals.size() == 1) return literals[0];
  Lit name = variable();
  define_any(name, literals);
  return name;
}

void BoolModel::define_any(Lit name, const std::vector<Lit>& literals) {
  std::vector<Lit> wide = {!name};
  for (Lit literal : literals) {
    wide.push_back(literal);
    clause({!literal, name});
  }
  clause(wide);
  definitions_.push_back({name, false, literals});
}

Lit BoolModel::both(Lit a, Lit b) {
  if (a == never() || b == never()) return never();
  Lit name = variable();
  clause({!name, a});
  clause({!name, b});
  definitions_.push_back({name, true, {a, b}});
  return name;
}

Lit BoolModel::all_of(Lit a, Lit b) {
  if (a == never() || b == never()) return never();
  Lit name = variable();
  clause({!name, a});
  clause({!name, b});
  clause({!a, !b, name});
  definitions_.push_back({name, true, {a, b}});
  return name;
}

void BoolModel::evaluate(std::vector<int64_t>& values) const {
  auto holds = [&](Lit literal) { return (values[literal.var()] == 1) == (literal.code >= 0); };
  for (const Definition& definition : definitions_) {
    bool any = false, all = true;
    for (Lit literal : definition.literals) {
      any = any || holds(literal);
      all = all && holds(literal);
    }
    bool value = definition.conjunction ? all : any;
    values[definition.name.var()] = (value == (definition.name.code >= 0)) ? 1 : 0;
  }
}

int BoolModel::variables(Phase phase) const {
  if (phase == Phase::Placement && placement_variables_ >= 0) return placement_variables_;
  return variables_;
}

int BoolModel::constraints(Phase phase) const {
  int count = 0;
  for (const Constraint& constraint : constraints_)
    if (phase == Phase::Full || constraint.phase == Phase::Placement) ++count;
  return count;
}

// PROTOCOL BUFFER
// Only the few fields of CpModelProto that these models use are written.

namespace {

void varint(std::string& out, uint64_t value) {
  while (value >= 0x80) {
    out.push_back(static_cast<char>((value & 0x7f) | 0x80));
    value >>= 7;
  }
  out.push_back(static_cast<char>(value));
}

// Negative int32 and int64 values are sign-extended to ten bytes, as protobuf does.
void signed_varint(std::string& out, int64_t value) { varint(out, static_cast<uint64_t>(value)); }

void field(std::string& out, int number, const std::string& body) {
  varint(out, static_cast<uint64_t>(number) << 3 | 2);
  varint(out, body.size());
  out += body;
}

template <typename T>
std::string packed(const std::vector<T>& values) {
  std::string body;
  for (T value : values) signed_varint(body, static_cast<int64_t>(value));
  return body;
}

std::string literal_list(const std::vector<Lit>& literals) {
  std::vector<int32_t> codes;
  for (Lit literal : literals) codes.push_back(literal.code);
  std::string argument;
  field(argument, 1, packed(codes));
  return argument;
}

}  // namespace

std::string BoolModel::proto(Phase phase, const Extra& extra) const {
  int count = variables(phase);
  std::string out;
  for (int index = 0; index < count; ++index) {
    std::string variable;
    field(variable, 2, packed(std::vector<int64_t>{domains_[index].first, domains_[index].second}));
    field(out, 2, variable);
  }

  auto check_range = [&](Lit literal) {
    if (literal.var() >= count) throw std::logic_error("a literal outside the model's variables");
  };
  for (const Constraint& constraint : constraints_) {
    if (phase == Phase::Placement && constraint.phase != Phase::Placement) continue;
    for (Lit literal : constraint.literals) check_range(literal);
    std::string body;
    if (constraint.kind == Kind::Linear) {
      std::vector<int32_t> vars;
      for (Lit literal : constraint.literals) vars.push_back(literal.code);
      std::string linear;
      field(linear, 1, packed(vars));
      field(linear, 2, packed(constraint.coefficients));
      field(linear, 3, packed(std::vector<int64_t>{constraint.lo, constraint.hi}));
      field(body, 12, linear);
    } else {
      int number = constraint.kind == Kind::Clause ? 3 : constraint.kind == Kind::AtMostOne ? 26 : 29;
      field(body, number, literal_list(constraint.literals));
    }
    field(out, 3, body);
  }
  for (Lit unit : extra.units) {
    check_range(unit);
    std::string body;
    field(body, 3, literal_list({unit}));
    field(out, 3, body);
  }
  for (const std::vector<Lit>& clause : extra.clauses) {
    for (Lit literal : clause) check_range(literal);
    std::string body;
    field(body, 3, literal_list(clause));
    field(out, 3, body);
  }

  if (!extra.minimise.empty()) {
    std::vector<int32_t> vars;
    for (Lit literal : extra.minimise) {
      check_range(literal);
      if (literal.code < 0) throw std::logic_error("the objective takes positive literals only");
      vars.push_back(literal.code);
    }
    std::string objective;
    field(objective, 1, packed(vars));
    field(objective, 4, packed(std::vector<int64_t>(vars.size(), 1)));
    field(out, 4, objective);
  }

  if (extra.hint) {
    if (static_cast<int>(extra.hint->size()) < count) throw std::logic_error("a hint shorter than the model");
    std::vector<int32_t> vars;
    std::vector<int64_t> values;
    for (int index = 0; index < count; ++index) {
      vars.push_back(index);
      values.push_back((*extra.hint)[index]);
    }
    std::string hint;
    field(hint, 1, packed(vars));
    field(hint, 2, packed(values));
    field(out, 6, hint);
  }
  return out;
}

std::optional<std::string> BoolModel::broken(Phase phase, const std::vector<int64_t>& values,
                                            const std::vector<Lit>& units) const {
  int count = variables(phase);
  if (static_cast<int>(values.size()) != count)
    return std::to_string(values.size()) + " values for " + std::to_string(count) + " variables";
  for (int index = 0; index < count; ++index)
    if (values[index] < domains_[index].first || values[index] > domains_[index].second)
      return "variable " + std::to_string(index) + " is " + std::to_string(values[index]) + ", outside " +
             std::to_string(domains_[index].first) + " to " + std::to_string(domains_[index].second);

  auto holds = [&](Lit literal) { return (values[literal.var()] == 1) == (literal.code >= 0); };
  auto describe = [](const char* kind, size_t index, const std::vector<Lit>& literals) {
    std::ostringstream text;
    text << kind << " " << index << " (";
    for (size_t i = 0; i < literals.size(); ++i) text << (i ? " " : "") << literals[i].code;
    text << ")";
    return text.str();
  };
  for (size_t index = 0; index < constraints_.size(); ++index) {
    const Constraint& constraint = constraints_[index];
    if (phase == Phase::Placement && constraint.phase != Phase::Placement) continue;
    if (constraint.kind == Kind::Linear) {
      int64_t sum = 0;
      for (size_t i = 0; i < constraint.literals.size(); ++i)
        sum += constraint.coefficients[i] * values[constraint.literals[i].var()];
      if (sum < constraint.lo || sum > constraint.hi)
        return "breaks linear " + describe("constraint", index, constraint.literals) + ", sum " +
               std::to_string(sum) + " outside " + std::to_string(constraint.lo) + " to " + std::to_string(constraint.hi);
      continue;
    }
    int true_count = 0;
    for (Lit literal : constraint.literals) true_count += holds(literal) ? 1 : 0;
    if (constraint.kind == Kind::Clause && true_count == 0)
      return "breaks clause " + describe("constraint", index, constraint.literals);
    if (constraint.kind == Kind::AtMostOne && true_count > 1)
      return "breaks at-most-one " + describe("constraint", index, constraint.literals);
    if (constraint.kind == Kind::ExactlyOne && true_count != 1)
      return "breaks exactly-one " + describe("constraint", index, constraint.literals);
  }
  for (Lit unit : units)
    if (!holds(unit)) return "breaks the held literal " + std::to_string(unit.code);
  return std::nullopt;
}

// WRAPPER

namespace {

std::string shell_quoted(const std::string& text) {
  std::string out = "'";
  for (char c : text) {
    if (c == '\'') out += "'\\''";
    else out += c;
  }
  return out + "'";
}

[[noreturn]] void garbled(const std::string& path, const std::string& what) {
  throw std::runtime_error(path + ": " + what);
}

double number(const std::string& path, const std::string& key, const std::string& text) {
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value) || value < 0)
    garbled(path, "'" + key + " " + text + "' is not a number");
  return value;
}

}  // namespace

CpSatAnswer read_answer(const std::string& path, int variables) {
  std::ifstream in(path);
  if (!in) garbled(path, "no answer file");
  std::vector<std::pair<std::string, std::string>> lines;
  std::string line;
  while (std::getline(in, line)) {
    size_t space = line.find(' ');
    lines.push_back({line.substr(0, space), space == std::string::npos ? "" : line.substr(space + 1)});
  }

  CpSatAnswer answer;
  size_t at = 0;
  auto next = [&](const std::string& key) -> const std::string& {
    if (at >= lines.size()) garbled(path, "ends before its '" + key + "' line");
    if (lines[at].first != key) garbled(path, "has '" + lines[at].first + "' where '" + key + "' belongs");
    return lines[at++].second;
  };

  answer.status = next("status");
  static const char* kStatuses[] = {"OPTIMAL", "FEASIBLE", "INFEASIBLE", "UNKNOWN", "MODEL_INVALID"};
  bool known = false;
  for (const char* status : kStatuses) known = known || answer.status == status;
  if (!known) garbled(path, "unknown status '" + answer.status + "'");
  answer.deterministic_seconds = number(path, "deterministic_seconds", next("deterministic_seconds"));
  answer.wall_seconds = number(path, "wall_seconds", next("wall_seconds"));
  answer.peak_mb = number(path, "peak_mb", next("peak_mb"));
  const std::string& count = next("variables");
  if (count != std::to_string(variables))
    garbled(path, "gives " + count + " variables where the model has " + std::to_string(variables));
  if (at < lines.size() && lines[at].first == "objective") ++at;

  if (answer.solved()) {
    std::istringstream values(next("values"));
    std::string word;
    while (values >> word) {
      size_t used = 0;
      long long value = 0;
      try {
        value = std::stoll(word, &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != word.size()) garbled(path, "value '" + word + "' is not an integer");
      answer.values.push_back(value);
    }
    if (static_cast<int>(answer.values.size()) != variables)
      garbled(path, "has " + std::to_string(answer.values.size()) + " values for " + std::to_string(variables) +
                        " variables");
  }
  next("end");
  if (at != lines.size()) garbled(path, "goes on after its 'end' line");
  return answer;
}

CpSatAnswer run_cpsat(const std::string& model, int variables, const std::string& name, const CpSatOptions& options) {
  std::filesystem::path folder = options.folder;
  if (folder.empty()) folder = std::filesystem::temp_directory_path() / ("cellgen_" + std::to_string(getpid()));
  std::filesystem::create_directories(folder);
  std::string base = (folder / name).string();
  std::string model_path = base + ".pb", answer_path = base + ".answer", error_path = base + ".err";
  {
    std::ofstream out(model_path, std::ios::binary);
    out << model;
    if (!out) throw std::runtime_error("cannot write model file " + model_path);
  }
  std::filesystem::remove(answer_path);

  std::ostringstream limit;
  limit.precision(17);
  limit << options.limit;
  std::string command = shell_quoted(options.python) + " " + shell_quoted(options.wrapper) + " --model " + shell_quoted(model_path) +
                        " --answer " + shell_quoted(answer_path) + " --seed " + std::to_string(options.seed) +
                        " --limit " + limit.str() + " > /dev/null 2> " + shell_quoted(error_path);
  int status = std::system(command.c_str());
  if (status != 0) {
    std::ifstream error(error_path);
    std::string message, line;
    while (std::getline(error, line))
      if (!line.empty()) message = line;
    int code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    throw std::runtime_error("CP-SAT wrapper " + options.wrapper + " failed on " + model_path + " (exit " +
                             std::to_string(code) + ")" + (message.empty() ? "" : ": " + message));
  }
  return read_answer(answer_path, variables);
}

}  // namespace cellgen
